cmfb_startup
* ---------------------------------------------------------------------------
* cmfb_startup.sp   Start-up of the output common mode from both rails
* ---------------------------------------------------------------------------

* The runner puts the header, the cells and the corner's timing (period,
* delay, edge, tnol, tmax, tstop) above this body, and the control section
* below it. The DUT is sc_cmfb; the integrator around it is drawn from the
* schematics of the sampling branch and the OTA.

.param vcmi   = 0.45
.param vcm    = 0.70
.param vin    = 0.75
.param ci     = 4p
.param cp     = 0.4p
.param cl     = 0.6p
.param ginit  = 10
.param goff   = 1e-12
.param trel   = 1n
.param t0     = 2n
.param level  = 0

* supplies, references, common modes and bias
Vdd  vdd  0 {vdd}
Vss  vss  0 0
Vrp  refp 0 1.25
Vrn  refn 0 0.25
Vcmi vcmi 0 {vcmi}
Vcm  vcm  0 {vcm}
Vin  in   0 {vin}
Iref 0 iref dc 10u

* Bench clocks: F1 falls at t0 + k period and F2 rises t_nol later. The bit
* alternates, so F2d1 pulses in even periods and F2d2 in odd ones, and the
* outputs step by 0.5 V differential each way around zero.
Vf1    f1    0 pulse({vdd} 0 {t0}                {edge} {edge} {period/2 + tnol - edge}         {period})
Vf1b   f1b   0 pulse(0 {vdd} {t0}                {edge} {edge} {period/2 + tnol - edge}         {period})
Vf1d   f1d   0 pulse({vdd} 0 {t0 + delay}        {edge} {edge} {period/2 + tnol - delay - edge} {period})
Vf1db  f1db  0 pulse(0 {vdd} {t0 + delay}        {edge} {edge} {period/2 + tnol - delay - edge} {period})
Vf2    f2    0 pulse(0 {vdd} {t0 + tnol}         {edge} {edge} {period/2 - tnol - edge}         {period})
Vf2b   f2b   0 pulse({vdd} 0 {t0 + tnol}         {edge} {edge} {period/2 - tnol - edge}         {period})
Vf2d1  f2d1  0 pulse(0 {vdd} {t0 + tnol}         {edge} {edge} {period/2 + delay - tnol - edge} {2 * period})
Vf2d1b f2d1b 0 pulse({vdd} 0 {t0 + tnol}         {edge} {edge} {period/2 + delay - tnol - edge} {2 * period})
Vf2d2  f2d2  0 pulse(0 {vdd} {t0 + tnol + period} {edge} {edge} {period/2 + delay - tnol - edge} {2 * period})
Vf2d2b f2d2b 0 pulse({vdd} 0 {t0 + tnol + period} {edge} {edge} {period/2 + delay - tnol - edge} {2 * period})

* integrator with its CMFB
Xbranch in in refp refn vcmi sump sumn f1 f1b f1d f1db f2 f2b f2d1 f2d1b f2d2 f2d2b vdd vss sampling_branch
Xota sumn sump outp outn vcmfb cmfb_bias iref vdd vss fc_ota
Xcmfb outp outn vcm cmfb_bias vcmfb f1 f1b f2 f2b vdd vss sc_cmfb
Cip sump outp {ci}
Cin sumn outn {ci}
Cpp sump 0    {cp}
Cpn sumn 0    {cp}
Clp outp 0    {cl}
Cln outn 0    {cl}

* Every node of the integrator's capacitors starts at the rail (none of
* them holds charge) and is released at trel, before F1 first falls.
Vlev start 0 {level}
Vrel hold 0 pwl(0 {vdd} {trel} {vdd} {trel + edge} 0)
Xhp  outp  start hold vdd bench_switch
Xhn  outn  start hold vdd bench_switch
Xhc  vcmfb start hold vdd bench_switch
Xhsp sump  start hold vdd bench_switch
Xhsn sumn  start hold vdd bench_switch

.subckt bench_switch a b en vdd
Bswitch a b I = v(a, b) * ({goff} + {ginit} * v(en) / v(vdd))
.ends

.options reltol=1e-4 abstol=1e-13 vntol=1e-7 chgtol=1e-16 method=gear
.tran {tmax / 10} {tstop} 0 {tmax}
