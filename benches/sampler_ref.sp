sampler_ref
* ---------------------------------------------------------------------------
* sampler_ref.sp   Charge transfer and well junctions with real references
* ---------------------------------------------------------------------------

* The runner puts the header, the cells, the parameters (period, edge, tmax,
* w_cs, l_cs, junctions, wells, flat) and the clock sources above this body. The
* clocks repeat one period of the clock generator's schematic, simulated
* at the corner and sample, with F1 falling at the start of each period.

.param vcmi    = 0.45
.param ramp    = 0.5n
.param lead_in = 2
.param periods = 12
.param tstop   = {periods * period}
.csparam period    = {period}
.csparam periods   = {periods}
.csparam lead_in   = {lead_in}
.csparam junctions = {junctions}
.csparam wells     = {wells}
.csparam flat      = {flat}
.csparam supply    = {vdd}

* supplies, references and common mode
Vdd  vdd  0 {vdd}
Vss  vss  0 0
Vrp  refp 0 1.25
Vrn  refn 0 0.25
Vcmi vcmi 0 {vcmi}
Vcm2 cm2  0 1.5

* Each level is set a quarter period into the period before its sample and
* held until a quarter period after it, so that it moves only while F1d is
* off. Levels from 0.5 V to 1.0 V each meet both references, with inn
* mirrored about 0.75 V. The last period ends as the lead-in does, so that
* the mean supply current holds no change of stored charge.
Vinp inp 0 pwl(0 0.5
+ {0.25 * period}  0.5    {0.25 * period + ramp}  0.5
+ {1.25 * period}  0.5    {1.25 * period + ramp}  0.5
+ {2.25 * period}  0.5    {2.25 * period + ramp}  0.625
+ {3.25 * period}  0.625  {3.25 * period + ramp}  0.75
+ {4.25 * period}  0.75   {4.25 * period + ramp}  0.875
+ {5.25 * period}  0.875  {5.25 * period + ramp}  1.0
+ {6.25 * period}  1.0    {6.25 * period + ramp}  0.5
+ {7.25 * period}  0.5    {7.25 * period + ramp}  0.625
+ {8.25 * period}  0.625  {8.25 * period + ramp}  0.75
+ {9.25 * period}  0.75   {9.25 * period + ramp}  0.875
+ {10.25 * period} 0.875  {10.25 * period + ramp} 1.0
+ {11.25 * period} 1.0    {11.25 * period + ramp} 0.5)
Einn inn cm2 inp 0 -1

* ideal virtual grounds
Vsump sump 0 {vcmi}
Vsumn sumn 0 {vcmi}

Xdut inp inn refp refn vcmi sump sumn f1 f1b f1d f1db f2 f2b f2d1 f2d1b f2d2 f2d2b vdd vss sampling_branch

* Cs of the corner: two MIM units charged by 1 V from an ideal source
Vcsb csb 0 pwl(0 0 1n 0 2n 1)
Vcst cst 0 0
Xcs1 cst csb sky130_fd_pr__cap_mim_m3_1 W={w_cs} L={l_cs}
Xcs2 cst csb sky130_fd_pr__cap_mim_m3_1 W={w_cs} L={l_cs}

* Charge integrators of 1 V per pC. The resistors only give each integrator
* a path for the operating point, and leak 1e-9 of its charge in 1 us.
Fqp 0 qp Vsump 1
Fqn 0 qn Vsumn 1
Fqc 0 qc Vcst  1
Cqp qp 0 1p
Cqn qn 0 1p
Cqc qc 0 1p
Rqp qp 0 1e15
Rqn qn 0 1e15
Rqc qc 0 1e15

* Tolerances and a step no longer than an edge (tmax) keep the numerical
* floor of the linear stand-in branch below -125 dB, and tighter settings
* move the spurs of the real branch by less than 0.01 dB. Trapezoidal
* integration keeps the charge of each step.
.options reltol=1e-4 abstol=1e-14 vntol=1e-7 chgtol=1e-18 method=trap
.tran {tmax} {tstop} 0 {tmax}

.control
set num_threads=1
set gates     = ( xin_p xr1_p xr2_p xin_n xr1_n xr2_n )
set terminals = ( inp   refp  refn  inn   refn  refp  )
set plates    = ( bp_p  bp_p  bp_p  bp_n  bp_n  bp_n  )
set devices   = ( xmn   xmnb  xmnr  xmp   xmpb  xmpr  )
set kinds     = ( nfet  nfet  nfet  pfet  pfet  pfet  )
set switches  = ( xf1n_p xf2n_p xf1n_n xf2n_n xf1p_p xf2p_p xf1p_n xf2p_n )
set models    = ( nfet   nfet   nfet   nfet   pfet   pfet   pfet   pfet   )

* wells as the schematic names them, or as a flat extracted netlist does
if flat > 0
  set pwells = ( xin_p_pw xr1_p_pw xr2_p_pw xin_n_pw xr1_n_pw xr2_n_pw )
  set nwells = ( xin_p_nw xr1_p_nw xr2_p_nw xin_n_nw xr1_n_nw xr2_n_nw )
else
  set pwells = ( xin_p.pw xr1_p.pw xr2_p.pw xin_n.pw xr1_n.pw xr2_n.pw )
  set nwells = ( xin_p.nw xr1_p.nw xr2_p.nw xin_n.nw xr1_n.nw xr2_n.nw )
end

* junction currents exist only where the devices keep their schematic names
save all
if junctions > 0
  let i = 1
  while i <= 6
    let j = 1
    while j <= 6
      save @m.xdut.$gates[$&i].$devices[$&j].msky130_fd_pr__$kinds[$&j]_01v8_lvt[ibd]
      save @m.xdut.$gates[$&i].$devices[$&j].msky130_fd_pr__$kinds[$&j]_01v8_lvt[ibs]
      let j = j + 1
    end
    let i = i + 1
  end
  let i = 1
  while i <= 8
    save @m.xdut.$switches[$&i].msky130_fd_pr__$models[$&i]_01v8_lvt[ibd]
    save @m.xdut.$switches[$&i].msky130_fd_pr__$models[$&i]_01v8_lvt[ibs]
    let i = i + 1
  end
end
run

let last = length(time) - 1
let cs_pf = v(qc)[last]
print cs_pf
print periods
print lead_in

* charge, input level and bit of each period
let k = 0
let start = 0
let dac = v(f2d1)
while k < periods
  * 1 fs back, so that the breakpoint at the start of F1's fall is found
  let boundary = (k + 1) * period - 1e-15
  let next = floor(mean(time lt boundary) * length(time) + 0.5)
  let bit = vecmax(dac[start,next]) gt (supply / 2)
  let vin_p = v(inp)[start]
  let vin_n = v(inn)[start]
  let charge_p = v(qp)[next] - v(qp)[start]
  let charge_n = v(qn)[next] - v(qn)[start]
  print k
  print bit
  print vin_p
  print vin_n
  print charge_p
  print charge_n
  if k eq (lead_in - 1)
    let first = next
  end
  let start = next
  let k = k + 1
end

* supply current over the periods after the lead-in
let idd = -i(vdd)
let drawn = integ(idd)
let idd_mean_ua = 1e6 * (drawn[last] - drawn[first]) / (time[last] - time[first])
let idd_peak_ua = 1e6 * vecmax(idd[first,last])
print idd_mean_ua
print idd_peak_ua

* forward voltage of each well against the terminals of its gate
if wells > 0
  let i = 1
  while i <= 6
    let terminal = v($terminals[$&i])
    let plate = v(xdut.$plates[$&i])
    let pw = v(xdut.$pwells[$&i])
    let nw = v(xdut.$nwells[$&i])
    let forward = pw - terminal
    let peak = 1e3 * vecmax(forward[first,last])
    echo "well $gates[$&i] pw a $&peak"
    let forward = pw - plate
    let peak = 1e3 * vecmax(forward[first,last])
    echo "well $gates[$&i] pw b $&peak"
    let forward = terminal - nw
    let peak = 1e3 * vecmax(forward[first,last])
    echo "well $gates[$&i] nw a $&peak"
    let forward = plate - nw
    let peak = 1e3 * vecmax(forward[first,last])
    echo "well $gates[$&i] nw b $&peak"
    let i = i + 1
  end
end

* forward current of each device junction, positive when forward biased
if junctions > 0
  let i = 1
  while i <= 6
    let j = 1
    while j <= 6
      let current = 1e6 * @m.xdut.$gates[$&i].$devices[$&j].msky130_fd_pr__$kinds[$&j]_01v8_lvt[ibd]
      let peak = vecmax(current[first,last])
      echo "junction $gates[$&i] $devices[$&j] drain $&peak"
      let current = 1e6 * @m.xdut.$gates[$&i].$devices[$&j].msky130_fd_pr__$kinds[$&j]_01v8_lvt[ibs]
      let peak = vecmax(current[first,last])
      echo "junction $gates[$&i] $devices[$&j] source $&peak"
      let j = j + 1
    end
    let i = i + 1
  end
  let i = 1
  while i <= 8
    let current = 1e6 * @m.xdut.$switches[$&i].msky130_fd_pr__$models[$&i]_01v8_lvt[ibd]
    let peak = vecmax(current[first,last])
    echo "junction $switches[$&i] device drain $&peak"
    let current = 1e6 * @m.xdut.$switches[$&i].msky130_fd_pr__$models[$&i]_01v8_lvt[ibs]
    let peak = vecmax(current[first,last])
    echo "junction $switches[$&i] device source $&peak"
    let i = i + 1
  end
end
.endc
.end
