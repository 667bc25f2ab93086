* ---------------------------------------------------------------------------
* ideal_generator.spice   Stand-in clock generator with known phases
* ---------------------------------------------------------------------------

* Each phase is a pulse source that starts a known time after the rising
* edge of clk at half a period (the bench's clk): F1 falls 0.2 ns after it,
* F1d 0.5 ns after it and F2 rises 0.9 ns after it, every ramp is 0.15 ns,
* and the falling clk edge half a period later repeats the pattern for F2,
* F2d and F1. F2d1 pulses in even periods and F2d2 in odd ones, as for the
* bits 1, 0, 1, 0. clk and d are not read.

.subckt clock_generator clk d f1 f1b f1d f1db f2 f2b f2d1 f2d1b f2d2 f2d2b vdd vss
.param tr = {period / 2} ramp = 0.15n
Vf1    f1    vss pulse({vdd} 0 {tr + 0.2n} {ramp} {ramp} {period / 2 + 0.7n - ramp} {period})
Vf1b   f1b   vss pulse(0 {vdd} {tr + 0.2n} {ramp} {ramp} {period / 2 + 0.7n - ramp} {period})
Vf1d   f1d   vss pulse({vdd} 0 {tr + 0.5n} {ramp} {ramp} {period / 2 + 0.4n - ramp} {period})
Vf1db  f1db  vss pulse(0 {vdd} {tr + 0.5n} {ramp} {ramp} {period / 2 + 0.4n - ramp} {period})
Vf2    f2    vss pulse(0 {vdd} {tr + 0.9n} {ramp} {ramp} {period / 2 - 0.7n - ramp} {period})
Vf2b   f2b   vss pulse({vdd} 0 {tr + 0.9n} {ramp} {ramp} {period / 2 - 0.7n - ramp} {period})
Vf2d1  f2d1  vss pulse(0 {vdd} {tr + 0.9n} {ramp} {ramp} {period / 2 - 0.4n - ramp} {2 * period})
Vf2d1b f2d1b vss pulse({vdd} 0 {tr + 0.9n} {ramp} {ramp} {period / 2 - 0.4n - ramp} {2 * period})
Vf2d2  f2d2  vss pulse(0 {vdd} {tr + period + 0.9n} {ramp} {ramp} {period / 2 - 0.4n - ramp} {2 * period})
Vf2d2b f2d2b vss pulse({vdd} 0 {tr + period + 0.9n} {ramp} {ramp} {period / 2 - 0.4n - ramp} {2 * period})
.ends
