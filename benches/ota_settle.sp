ota_settle
* ---------------------------------------------------------------------------
* ota_settle.sp   The OTA in the integrating phase of the integrator
* ---------------------------------------------------------------------------

* The runner puts the header, the cells, the sampling branch, sc_cmfb, the
* clock timing (delay, edge, tnol) and the longest step of the bench's form
* (tmax) above this body, and the control section with the points below it.

.param vcmi    = 0.45
.param vcm     = 0.70
.param refp    = 1.25
.param refn    = 0.25
.param ci      = 4p
.param cp      = 0.4p
.param cl      = 0.6p
.param ginit   = 10
.param goff    = 1e-12
.param tsettle = 6.3n
.param thold   = 60n
.param tcheck  = 10n
.param tinit   = 2n
.param tf1     = 6n

* point: starting differential output, bottom-plate step and DAC bit
.param start = 0
.param s     = 0.1
.param d     = 1

* read times: before F1 falls, T_settle after F2 has risen, and the end of F2
.param tstart = {tf1}
.param tread  = {tf1 + tnol + edge + tsettle}
.param tfinal = {tread + thold}
.csparam t_start = {tstart}
.csparam t_read  = {tread}
.csparam t_check = {tfinal - tcheck}
.csparam t_final = {tfinal}

* supplies, references, common modes and bias
Vdd  vdd  0 {vdd}
Vss  vss  0 0
Vrp  refp 0 {refp}
Vrn  refn 0 {refn}
Vcmi vcmi 0 {vcmi}
Vcm  vcm  0 {vcm}
Iref 0 iref dc 10u

* Input tracked in F1: with d = 1 the bottom plates then move up by s to
* refp and down by s to refn, and with d = 0 the other way round, so the
* differential output steps by -s and +s.
Vinp inp 0 {d * (refp - s) + (1 - d) * (refn + s)}
Vinn inn 0 {d * (refn + s) + (1 - d) * (refp - s)}

* clocks: F1 falls at tf1, F1d a delay later, F2 with F2d1 or F2d2 rises t_nol after F1
Vf1    f1    0 pwl(0 {vdd} {tf1} {vdd} {tf1 + edge} 0)
Vf1b   f1b   0 pwl(0 0 {tf1} 0 {tf1 + edge} {vdd})
Vf1d   f1d   0 pwl(0 {vdd} {tf1 + delay} {vdd} {tf1 + delay + edge} 0)
Vf1db  f1db  0 pwl(0 0 {tf1 + delay} 0 {tf1 + delay + edge} {vdd})
Vf2    f2    0 pwl(0 0 {tf1 + tnol} 0 {tf1 + tnol + edge} {vdd})
Vf2b   f2b   0 pwl(0 {vdd} {tf1 + tnol} {vdd} {tf1 + tnol + edge} 0)
Vf2d1  f2d1  0 pwl(0 0 {tf1 + tnol} 0 {tf1 + tnol + edge} {d * vdd})
Vf2d1b f2d1b 0 pwl(0 {vdd} {tf1 + tnol} {vdd} {tf1 + tnol + edge} {vdd - d * vdd})
Vf2d2  f2d2  0 pwl(0 0 {tf1 + tnol} 0 {tf1 + tnol + edge} {vdd - d * vdd})
Vf2d2b f2d2b 0 pwl(0 {vdd} {tf1 + tnol} {vdd} {tf1 + tnol + edge} {d * vdd})

* start: vcmfb released 1 ns before the outputs and summing nodes, all before F1 falls
Vhold hold 0 pwl(0 {vdd} {tinit - 1n} {vdd} {tinit - 1n + edge} 0)
Vinit init 0 pwl(0 {vdd} {tinit} {vdd} {tinit + edge} 0)

* integrator
Xbranch inp inn refp refn vcmi sump sumn f1 f1b f1d f1db f2 f2b f2d1 f2d1b f2d2 f2d2b vdd vss sampling_branch
Xota sumn sump outp outn vcmfb cmfb_bias iref vdd vss fc_ota
Cip sump outp {ci}
Cin sumn outn {ci}
Cpp sump 0    {cp}
Cpn sumn 0    {cp}
Clp outp 0    {cl}
Cln outn 0    {cl}

* common-mode feedback: sc_cmfb, Cr refreshed in F1, beside Cc in F2
Xcmfb outp outn vcm cmfb_bias vcmfb f1 f1b f2 f2b vdd vss sc_cmfb

* The init switches force the starting outputs with the summing nodes at
* vcmi and vcmfb at v(cmfb_bias), which charges Ci, Cc and Cr. vcmfb is
* released first, so that Cc keeps vcm - v(cmfb_bias) however the outputs
* move while they are released. The switches conduct 10 S, which holds the
* outputs within microvolts of the start against an OTA that drives them.
Vstp start_p 0 {vcm + start / 2}
Vstn start_n 0 {vcm - start / 2}
Xip1 outp  start_p   init vdd bench_switch gon={ginit}
Xin1 outn  start_n   init vdd bench_switch gon={ginit}
Xip2 sump  vcmi      init vdd bench_switch gon={ginit}
Xin2 sumn  vcmi      init vdd bench_switch gon={ginit}
Xic  vcmfb cmfb_bias hold vdd bench_switch gon={ginit}

.subckt bench_switch a b en vdd gon=0.1
Bswitch a b I = v(a, b) * ({goff} + {gon} * v(en) / v(vdd))
.ends

* Steps of at most 20 ps (the full form) kept the settled fractions of the
* seven d = 1 steps from +0.85 V within 2 ppm of a run at 10 ps and
* reltol = 1e-5 (stand-in OTA with the drawn branch, tt), and the 42 points
* took 60 s. At 50 ps the fractions of all points moved by up to 21 ppm, in
* half the time. The extracted OTA has a device for every finger, so the
* sign-off runs the short form at 80 ps.
.options reltol=1e-4 abstol=1e-13 vntol=1e-7 chgtol=1e-16 method=gear
.tran {tmax / 10} {tfinal + 0.1n} 0 {tmax}
