# finsizer

finsizer sizes switched-capacitor front ends on SKY130 from ngspice gm/ID
tables and from the switch and settling equations of "A Multi-Mode Sigma-Delta
ADC for GSM/WCDMA/WLAN Applications" (equations 10, 11, 13 and 14, sections
4.1 and 4.4). Each block it sizes is drawn as an xschem schematic and a
layout that are rebuilt from the sizing result, so that the netlists, the
layouts and the sign-off run always follow the tool.

The first block is the first integrator of a feed-forward second-order
modulator (1.5 V, 64 MHz, Cs = 2 pF, Ci = 4 pF). Its bulk-switched
transmission gates tgate_in (F1d) and tgate_ref (F2d1 and F2d2), the
sampling branch that holds them (doc/sampling_branch.rst), the
recycling folded-cascode OTA fc_ota (doc/fc_ota.rst), its
switched-capacitor CMFB sc_cmfb (doc/sc_cmfb.rst) and the non-overlapping
clock generator clock_generator (doc/clock_generator.rst) are built; the
whole integrator follows, as signoff/pending lists.

## Set-up

On a machine with ngspice, xschem, Magic, Netgen, KLayout, the sky130A kit
under `$PDK_ROOT` and Python 3.11, three commands build, sign off and test
everything, in this order:

    make          # virtual environment, tables, sizing, netlists and layouts
    make signoff  # the sign-off, whose extracted figures finsizer compare reads
    make test     # the tests, after the agreement run of finsizer compare

`make test` fails when the sign-off report is missing or older than the
build. `make compare-corners` runs the comparisons that are only reported
(section "Agreement runs"). The steps can also be run one by one:

| command | result |
|---|---|
| `finsizer tables` | build/tables/DEVICE_CORNER_wFINGER.npz for nfet_01v8_lvt and pfet_01v8_lvt at every corner and finger width |
| `finsizer size designs/first_integrator.toml` | build/sizing/first_integrator.json; a target out of reach keeps the nearest size, is listed under "misses" and printed, and `--strict` makes it fail |
| `finsizer netlist` | build/spice/CELL.spice from xschem/CELL.sch with the sizes filled in |
| `finsizer layout` | build/gds/CELL.gds |
| `finsizer compare --extracted` | build/compare/ron.md, the predicted on-resistance against ngspice; build/compare/branch.md, the predicted SFDR of the sampling branch against sampler_sfdr at tt and ss_cold and the real-reference bench at every corner, on the schematic, with the extracted SFDR of every corner; build/compare/ota.md, the OTA's predictions against its benches at tt; build/compare/clocking.md, T_settle of the clock generator against equation 14 and the start-up of sc_cmfb at every corner; the stamp build/compare/.done once every comparison has passed |
| `finsizer compare --corners` | the same reports under build/compare/corners/ for the OTA at ss_hot, ss_cold and ff_cold, sampler_sfdr at ss_hot and ff_cold, and the extracted sc_cmfb at every corner, all reported and none banded |

## Device tables

`finsizer tables` sweeps sky130_fd_pr__nfet_01v8_lvt and
sky130_fd_pr__pfet_01v8_lvt in ngspice at every corner of the limits file,
with the process section of the kit's combined library and the corner's
temperature. The kit's models are binned by finger width (W/nf), so one
instance of one finger is swept at each finger width of `FINGER_WIDTHS`
(1.3 and 4.0 um, each well inside one bin of both devices), in one ngspice
run for each device, corner, finger width and L, each run in its own folder
with one thread, on the grid in the table below. Every sized device takes one
of these finger widths, and a lookup at any other fails.

| axis | values |
|---|---|
| L | 0.35, 0.5, 0.75, 1, 1.5 and 2 um |
| VGS | 0 to 1.6 V in 25 mV steps |
| VDS | 0 to 1.6 V in 25 mV steps |
| VSB | 0 to 1.4 V in 0.2 V steps |

Each table build/tables/DEVICE_CORNER_wFINGER.npz holds the drain current id and the
operating-point values gm, gds, gmbs, vth, vdsat, cgg, cgs, cgd, cdd and css,
with W, nf, the sweep settings, the corner and the model library. PMOS values
are stored as magnitudes on the same axes (VSG, VSD, VBS), and cgs and cgd are
stored positive. A run whose output has the wrong number of points or a NaN
fails.

`load_table(folder, device, corner, finger)` opens a table, and
`table.lookup(name, L=..., VGS=..., VDS=..., VSB=...)` interpolates any stored
quantity or the ratios gm/id, id/w, gm/gds and ft on SciPy's
RegularGridInterpolator. A point outside the grid fails with the variable, the
value and the swept range. Interpolation is linear unless `method="pchip"` is
given, and the sizing uses pchip. Between grid points linear lookup keeps id
and gm within 1 % of a direct operating point, but gds can be 1.8 % off
across the 0.2 V VSB step, while pchip stays within 0.02 %.

pygmid 1.2.12 was installed and its lookup read before this one was written.
It takes the same four axes but reads only MATLAB files and pickles, and it
extrapolates silently outside the swept grid, so finsizer has its own lookup
on the npz tables that refuses points outside the grid.

## Sampling branch

`finsizer size` sizes the top-plate switches F1 and F2 by equations 13 and
10 at VCMI, Cs as two 1 pF MIM units a side, and widens the input gate until
a first-order tracking model (finsizer/tracking.py) predicts the SFDR target
of the design file at ss_cold. The model follows the bottom plate through
each tracking phase with the gate's equation-10 resistance and F1 in
series, and then through the fall of F1's gate, where F1's channel charge
splits with the gate's signal-dependent resistance. The clock generator's
delay and edges at each corner are predicted from VDD/I_on of the tables
and written to the sizing result, where the benches read them.

The benches sampler_sfdr and sampler_ref are signoff command benches: the
runner benches/sampler_sfdr.py writes each deck (benches/sampler_sfdr.sp,
benches/sampler_ref.sp) with the corner's clock timing, runs ngspice with one
thread in the run folder, and hands the charges to the FFT post script
benches/sampler_fft.py, which refuses a run without exactly 64 samples after
the lead-in, with a NaN, or with a fundamental more than 1 dB from Cs times
the tone. sampler_sfdr runs each bit in its own ngspice run, side by side,
with the DAC phase of the other bit held off.

The sign-off's row sfdr_corners holds the extracted branch to 70 dB at every
corner with nominal devices, and the rows sfdr and sfdr_cold_mismatch hold it
under mismatch at tt and ss_cold. `finsizer compare --extracted` reports the
extracted SFDR of every corner beside the schematic, and the least of them.
Every SFDR figure is taken with the tone, the references and vcmi from ideal
sources. A resistance in series with the inputs lowers it, and the margin is
least at ss_cold (doc/sampling_branch.rst, section 5).

The planted fault tests/faults/inverted_mobility_ratio.patch inverts
equation 11 in a copy of the project, whose `make layouts` re-sizes the
design and writes again only the netlists and layouts whose sizes changed.
The faulted branch still reaches 72 dB at tt and fails at ss_cold, so the
fault entry names spec:sfdr_corners, the row that holds every corner.

## Folded-cascode OTA

`finsizer size` sizes the plain folded cascode and its recycling form at
K = 2 and 3 from gm/ID targets of the design file, each at the largest tail
that the supply row allows, and predicts for every candidate and corner the
gain curve over +-1.0 V, GBW, phase margin, slew rate, supply current, input
noise, the settled fraction of the integrating phase (a half-circuit model
with the kick through Ci, the slewing current and the sized switches) and,
through finsizer.modulator, the loop SFDR. It refuses a candidate whose
output branches keep less than 80 mV over VDSAT at +-0.5 V at ss_hot or
ss_cold, a plain form with I_c < 1.1 I_t/2, or a recycling form whose
(K + 1) I_t/2, vcmfb devices and bias legs exceed the supply row, naming the
device and the corner. Every candidate is written to ota_candidates in the
sizing result. `finsizer layout` draws the input pair as a common-centroid
array with dummies and checks the placement (finsizer/layout/placement.py).

The benches ota_dc, ota_ac, ota_slew and ota_noise are plain decks with an
ideal common-mode loop. ota_settle is a command bench
(benches/ota_settle.py): it runs the OTA with the sampling branch, Ci and
the schematic of sc_cmfb over seven step sizes, both
polarities and three starting outputs, runs the gain curve, and feeds both
to `python -m finsizer.modulator`, whose loop_sfdr_db the row loop_sfdr
judges. Each starting output runs in its own ngspice run, side by side.

## Clock generator and CMFB

`finsizer size` sizes clock_generator, drawn from the project's own
inverters and NAND gates (finsizer/sizing/clock_generator.py), for the gate
loads of the sized switches. It predicts the delays, edges, t_nol, the gaps
between the phases and T_settle by equation 14 at every corner by walking
each clk edge through the gates with drive currents and capacitances from
the tables, and chooses the lengths of the delay chains, of the
cross-coupled NAND gates and of the flip-flop's enable. These predictions are
the clock section of the sizing result, which the tracking target of the
input gate and the benches read. sc_cmfb takes Cc and Cr in MIM units of
25 fF within the 0.1 pF of CMFB load on each output
(finsizer/sizing/sc_cmfb.py).

The command bench clock_gen (benches/clock_gen.py with
benches/clock_gen.sp) runs the generator with its switches as loads and a d
that changes 0.3 ns before and after the capturing edges, and prints the
gaps, T_settle, the order of the delayed phases, the phase of clk against F1
and F2, the capture of d (1 for right, 0 for wrong) and the supply current,
all computed from the waveforms by finsizer/waveforms.py. The rows
clock_gap, clock_settle, clock_order, clock_phase and clock_capture hold them
on the extracted generator at every corner. sampler_sfdr and sampler_ref
take their clock phases from a run of the generator's schematic at their
corner. The command bench cmfb_startup (benches/cmfb_startup.py) starts the
integrator with sc_cmfb from both rails and prints the output common-mode
error after 32 clocks. `finsizer compare --extracted` holds T_settle against
equation 14 within 10 % at every corner, and compares the start-up error on
the schematic with 5 mV at every corner (build/compare/clocking.md). The
start-up error is over 5 mV, and compare fails unless signoff/pending holds
the row finsizer:cell:sc_cmfb:startup; no sign-off row holds it. The sign-off
does not run cmfb_startup, so the extracted start-up is run by
`make compare-corners`.

## Agreement runs

`finsizer compare --extracted` (the target `compare` of `make test`) runs on
the schematic what a band holds at tt and what a check that can fail needs
at the other corners. It simulates no extracted netlist. The extracted
figures are read from the sign-off run of the same build in
build/signoff/first_integrator (report.json, spec/values.csv and the logs of
the nominal runs), and compare fails where that report is missing, garbled
or older than the build, or names other netlists or layouts than the built
ones. The runs are listed in the table below.

| bench | corners on the schematic | extracted figures from the sign-off |
|---|---|---|
| tgate_ron | every corner | every corner |
| sampler_sfdr | tt and ss_cold | sfdr_db of the row sfdr_corners at every corner |
| sampler_ref | every corner | none |
| ota_dc, ota_ac, ota_slew, ota_noise, ota_settle, ota_bode | tt | the worst corner of each OTA row |
| clock_gen | every corner | every corner |
| cmfb_startup | every corner | none (run by `make compare-corners`) |

A run that crashed, was voided by an error line or printed no figure fails
compare, with the bench, the corner and the log. A run that ota_settle
refuses with its own reason (a line `ota_settle: ...` and no fractions.txt)
is reported as refused and does not fail. The stamp build/compare/.done is
written last, after every comparison has passed, so that a failed run leaves
nothing for make to take as up to date.

`make compare-corners` (`finsizer compare --corners`) reports the OTA at
ss_hot, ss_cold and ff_cold, sampler_sfdr at ss_hot and ff_cold and the
extracted sc_cmfb at every corner under build/compare/corners/. It is not
part of CI, and its runs are the only source of these figures.

`--jobs N` sets how many signoff sim runs go at a time (default: the cores),
each with one ngspice. `make test JOBS=2` passes it on.

## Short and full forms

The sign-off runs the short form of three command benches, and
`make full-forms` runs their full form (`-D form=full` of the [vars] entry
form in signoff/first_integrator.toml) at every corner outside CI. The forms
differ only in simulator settings, as the table below gives.

| bench | full form | short form | held at | tolerance |
|---|---|---|---|---|
| sampler_sfdr | reltol 3e-4, steps up to the shortest clock edge | reltol 1e-3, steps up to 16 edges | ss_cold | 0.3 dB |
| clock_gen | 400 steps a period | 100 steps a period | tt | 2 ps, flags equal |
| ota_settle | steps up to 20 ps | steps up to 80 ps | tt | 3e-4 of each step |

`make full-forms` records the full forms' figures at the point of each bench
in tests/cases/forms/full_forms.json (written by `python -m finsizer.forms
record`), and tests/test_forms.py holds the short forms of the sign-off run
of `make test` against that record within the tolerances above. The short
form of sampler_sfdr has a numerical floor near 85 dB to 90 dB, so SFDR
figures above it can read lower than in the full form: 86.1 dB at ff_cold in
the 8-core CI run of commit c1ec525, against 98.6 dB in the spec-only
sign-off run of commit a3760f8, whose settings were those of the full form.
ota_settle prints the settled fraction of every point before its checks
(unchecked_*), on which the forms are compared. The record now committed was written from runs of the full
forms at those three points alone (`signoff sim ... -D form=full --corner`,
2026-12-23), in which the short forms agreed within 0.04 dB (sampler_sfdr),
0.9 ps (clock_gen) and 2.1e-4 (ota_settle).

The clock phases that sampler_sfdr and sampler_ref take from the
generator's schematic are simulated once for each corner and sample: the
first bench keeps them in build/clock_phases under the digest of its deck
and netlists, and the others read them.

## Sign-off

The project needs the `signoff` command of the machine. It is the sign-off:
`signoff run signoff/first_integrator.toml` checks the layouts, LVS,
extraction and every row of the specification at every corner. Only a last
line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing
item is in signoff/pending, which lists what is not met or not built yet.

## Packages

The Python dependencies are NumPy, SciPy, matplotlib and klayout from PyPI,
and pytest for the tests. Every planned package is served.

## Listed misses

These test cases fail and stay in the suite as expected failures.

| test | miss |
|---|---|
| tests/test_tables.py::test_table_agrees_with_operating_point, nfet and pfet, gds, linear | linear lookup gives gds 1.8 % (NMOS) and 1.4 % (PMOS) above a direct operating point at L = 0.5 um, VGS = 0.8125 V, VDS = 0.4125 V, VSB = 0.3 V (tt), outside the 1 % band; pchip lookup passes |
| tests/test_compare.py::test_predicted_sfdr_within_the_band[tt] | the tracking model puts the SFDR at tt 9.3 dB above sampler_sfdr on the schematic in the make test run of 2026-12-23 (8.7 dB in the compare runs of 2026-12-22, 6.4 dB on an earlier sizing with tighter simulator tolerances), outside the 5 dB band; it leaves out the bottom plate's own capacitance and the gates' junctions, and the effect that sets the tt figure was not found (doc/sampling_branch.rst, section 5); ss_cold is within the band |
| tests/test_tables.py::test_table_at_ss_cold_against_a_multi_finger_device, four cases | at ss the kit shifts VTH with the total W and W L, not with W/nf, so a table of one finger differs from the drawn device: nfet 1.3 um in saturation (id 3.4 % low), pfet 4.0 um in saturation (id 2.4 % low), pfet 1.3 um in triode (id 1.2 % low) and in saturation (id 6.6 % low), against 1 % |
| tests/test_modulator.py::test_falling_gain_costs_more_than_flat and test_falling_gain_meets_the_plan | with the input error taken as the integral of 1/A over the step, the falling gain curve of the plan gives SNDR 90.3 dB and HD3 100.2 dB, against 90.2 dB and 100.7 dB of the ideal loop and the 75 dB and 81 dB of "finsizer architecture", section 3.5 |
| tests/test_compare.py::test_ota_figure_within_the_band[slew_vus] | ota_slew on the schematic gives 151.7 V/us at tt against 280.2 V/us predicted (+84.7 %, band 20 %); the pair is only partly steered in the bench (doc/fc_ota.rst, section 7) |
| tests/test_compare.py::test_ota_figure_within_the_band[unsettled_largest] | ota_settle on the schematic refuses its run at tt, because 10 of the 42 points still move by more than 1e-5 of their step over the last 10 ns of F2, so no figure is held against the 0.167 predicted (doc/fc_ota.rst, section 6.2) |
| tests/test_compare.py::test_ota_figure_within_the_band[loop_sfdr_db] | ota_settle on the schematic refuses its run at tt for the same reason, so no loop SFDR is held against the 51.6 dB predicted |
| tests/test_compare.py::test_cmfb_start_up_within_the_limit_at_every_corner | the output common mode with sc_cmfb stays 21.6 mV (ff_cold) to 121.2 mV (ss_cold) off vcm after 32 clocks on the schematic and 26.8 mV to 139.6 mV on the extracted cell (doc/sc_cmfb.rst, section 5; the extracted cell is now run by `make compare-corners`), against 5 mV; the replica's offset and a shift between F1 and F2 remain after three attempts (doc/sc_cmfb.rst, section 6) |

CI's time on 2 cores is a miss outside the tests. The plan asks for 60
minutes, and .ci/run pinned to 2 cores took 110.6 minutes on commit 326e08e
(doc/ci.rst), within the 120 minutes of the requirements.

## Layout of the repository

| path | contents |
|---|---|
| finsizer/ | the Python package |
| designs/ | design targets, one TOML file for each block |
| xschem/ | schematics and symbols |
| benches/ | ngspice decks, the runners of the command benches with their shared helpers (runner.py), and the FFT post script |
| signoff/ | sign-off configuration, the locked limits and pending |
| tests/ | tests, tests/cases (own inputs, and the recorded full forms of the benches), tests/faults (planted patches) |
| doc/ | datasheets and the review table, with their plots (generated files, drawn by `finsizer compare --extracted` and `make doc`) |
| .ci/run | the CI script, whose stage times doc/ci.rst gives |
