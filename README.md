# finsizer

finsizer sizes switched-capacitor front ends on SKY130 from ngspice gm/ID
tables and from the switch and settling equations of "A Multi-Mode Sigma-Delta
ADC for GSM/WCDMA/WLAN Applications" (equations 10, 11, 13 and 14, sections
4.1 and 4.4). Each block it sizes is drawn as an xschem schematic and a
layout that are rebuilt from the sizing result, so that the netlists, the
layouts and the sign-off run always follow the tool.

The first block is the first integrator of a feed-forward second-order
modulator (1.5 V, 64 MHz, Cs = 2 pF, Ci = 4 pF). Its bulk-switched
transmission gates tgate_in (F1d) and tgate_ref (F2d1 and F2d2) and the
sampling branch that holds them (doc/sampling_branch.rst) are built; the
OTA, the CMFB, the clock generator and the whole integrator follow, as
signoff/pending lists.

## Set-up

On a machine with ngspice, xschem, Magic, Netgen, KLayout, the sky130A kit
under `$PDK_ROOT` and Python 3.11, two commands build and test everything:

    make          # virtual environment, tables, sizing, netlists and layouts
    make test     # the tests, after the agreement run of finsizer compare

`make signoff` runs the sign-off. The steps can also be run one by one:

| command | result |
|---|---|
| `finsizer tables` | build/tables/DEVICE_CORNER.npz for nfet_01v8_lvt and pfet_01v8_lvt at every corner |
| `finsizer size designs/first_integrator.toml` | build/sizing/first_integrator.json; a target out of reach keeps the nearest size, is listed under "misses" and printed, and `--strict` makes it fail |
| `finsizer netlist` | build/spice/CELL.spice from xschem/CELL.sch with the sizes filled in |
| `finsizer layout` | build/gds/CELL.gds |
| `finsizer compare --extracted` | build/compare/ron.md, the predicted on-resistance against ngspice; build/compare/branch.md, the predicted SFDR of the sampling branch against sampler_sfdr and the real-reference bench at every corner, on the schematic |

## Device tables

`finsizer tables` sweeps sky130_fd_pr__nfet_01v8_lvt and
sky130_fd_pr__pfet_01v8_lvt in ngspice at every corner of the limits file,
with the process section of the kit's combined library and the corner's
temperature. One instance (W = 5 um, nf = 1) is swept in one ngspice run for
each device, corner and L, each run in its own folder with one thread, on the
grid in the table below.

| axis | values |
|---|---|
| L | 0.35, 0.5, 0.75, 1, 1.5 and 2 um |
| VGS | 0 to 1.6 V in 25 mV steps |
| VDS | 0 to 1.6 V in 25 mV steps |
| VSB | 0 to 1.4 V in 0.2 V steps |

Each table build/tables/DEVICE_CORNER.npz holds the drain current id and the
operating-point values gm, gds, gmbs, vth, vdsat, cgg, cgs, cgd, cdd and css,
with W, nf, the sweep settings, the corner and the model library. PMOS values
are stored as magnitudes on the same axes (VSG, VSD, VBS), and cgs and cgd are
stored positive. A run whose output has the wrong number of points or a NaN
fails.

`load_table(folder, device, corner)` opens a table, and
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
the tone.

The sign-off runs the sfdr row only on its ten mismatch samples at tt, so
`finsizer compare --extracted` holds the extracted branch to the row's
70 dB at every corner, and signoff/pending names the gap.

The planted fault tests/faults/inverted_mobility_ratio.patch inverts
equation 11 in a copy of the project, whose `make layouts` re-sizes and
redraws the branch. The faulted branch still reaches 72 dB at tt, so the
fault entry names spec:sfdr_cold_mismatch, which it fails by about 6 dB.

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
| tests/test_compare.py::test_predicted_sfdr_within_the_band[tt] | the tracking model puts the SFDR at tt 10.3 dB above sampler_sfdr on the schematic (6.4 dB with tighter simulator tolerances), outside the 5 dB band; it leaves out the bottom plate's own capacitance and the gates' junctions, and the effect that sets the tt figure was not found (doc/sampling_branch.rst, section 5); ss_cold is within the band |

## Layout of the repository

| path | contents |
|---|---|
| finsizer/ | the Python package |
| designs/ | design targets, one TOML file for each block |
| xschem/ | schematics and symbols |
| benches/ | ngspice decks, the runner of the command benches and the FFT post script |
| signoff/ | sign-off configuration, the locked limits and pending |
| tests/ | tests, tests/cases (own inputs), tests/fixtures (files from elsewhere), tests/faults (planted patches) |
| doc/ | datasheets and the review table |
| .ci/run | the CI script |
