sampler_sfdr
* ---------------------------------------------------------------------------
* sampler_sfdr.sp   Sampled charge of the branch for a tone
* ---------------------------------------------------------------------------

* The runner puts the header, the cells, the parameters (period, edge, tmax,
* fin, amplitude, periods, w_cs, l_cs, d), the clock sources and the
* simulator options of the bench's form above this body, and runs the deck
* once for each bit. The clocks repeat one period of the clock generator's
* schematic, simulated at the corner and sample, with F1 falling at the start
* of each period.

.param vcmi   = 0.45
.param vcm    = 0.75
.param tstop  = {periods * period}
.csparam period  = {period}
.csparam periods = {periods}
.csparam bit     = {d}

* supplies, references and common modes
Vdd  vdd  0 {vdd}
Vss  vss  0 0
Vrp  refp 0 1.25
Vrn  refn 0 0.25
Vcmi vcmi 0 {vcmi}

* tone
Vinp inp 0 sin({vcm}  {amplitude} {fin})
Vinn inn 0 sin({vcm} {-amplitude} {fin})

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

.tran {tmax} {tstop} 0 {tmax}

.control
set num_threads=1
run

* charge of each period, from one start of F1's fall to the next
let last = length(time) - 1
let cs_pf = v(qc)[last]
print bit
print cs_pf
let k = 0
let start = 0
while k < periods
  * 1 fs back, so that the breakpoint at the start of F1's fall is found
  let boundary = (k + 1) * period - 1e-15
  let next = floor(mean(time lt boundary) * length(time) + 0.5)
  let charge_p = v(qp)[next] - v(qp)[start]
  let charge_n = v(qn)[next] - v(qn)[start]
  print k charge_p charge_n
  let start = next
  let k = k + 1
end
.endc
.end
