clock_gen
* ---------------------------------------------------------------------------
* clock_gen.sp   The clock generator driving its switches
* ---------------------------------------------------------------------------

* The runner puts the header, the cells, the timing parameters (period,
* clk_edge, tstop, route) and the source of d above this body, and the
* control section below it.

.param vcm  = 0.75
.param vcmi = 0.45
.param vcmo = 0.70

* supplies: the generator alone on vddg, its loads on vdd
Vddg vddg 0 {vdd}
Vdd  vdd  0 {vdd}
Vss  vss  0 0

* clk low for the first half period, so that F1 is high at the start
Vclk clk 0 pulse(0 {vdd} {period / 2} {clk_edge} {clk_edge} {period / 2 - clk_edge} {period})

Xgen clk d f1 f1b f1d f1db f2 f2b f2d1 f2d1b f2d2 f2d2b vddg vss clock_generator

* the switches that the generator drives, at their operating levels
Vin  in   0 {vcm}
Vrp  refp 0 1.25
Vrn  refn 0 0.25
Vcmi cmi  0 {vcmi}
Vsum sum  0 {vcmi}
Xbranch in in refp refn cmi sum sum f1 f1b f1d f1db f2 f2b f2d1 f2d1b f2d2 f2d2b vdd vss sampling_branch
Vout out  0 {vcmo}
Vcmo cmo  0 {vcmo}
Vcfb cfb  0 0.62
Xcmfb out out cmo cmo cfb f1 f1b f2 f2b vdd vss sc_cmfb

* routes from the drivers to the switches, which the cell's extraction leaves out
Cr1   f1    0 {route}
Cr1b  f1b   0 {route}
Cr1d  f1d   0 {route}
Cr1db f1db  0 {route}
Cr2   f2    0 {route}
Cr2b  f2b   0 {route}
Cr21  f2d1  0 {route}
Cr21b f2d1b 0 {route}
Cr22  f2d2  0 {route}
Cr22b f2d2b 0 {route}

.options reltol=1e-4 abstol=1e-12 vntol=1e-6 method=gear
.tran {tstep} {tstop} 0 {tstep}
