# finsizer

finsizer sizes switched-capacitor front ends on SKY130 from ngspice gm/ID
tables and from the switch and settling equations of "A Multi-Mode Sigma-Delta
ADC for GSM/WCDMA/WLAN Applications" (equations 10, 11, 13 and 14, sections
4.1 and 4.4). Each block it sizes is drawn as an xschem schematic and a
layout that are rebuilt from the sizing result, so that the netlists, the
layouts and the sign-off run always follow the tool.

The first block is the first integrator of a feed-forward second-order
modulator (1.5 V, 64 MHz, Cs = 2 pF, Ci = 4 pF). Its bulk-switched
transmission gates tgate_in (F1d) and tgate_ref (F2d1 and F2d2) are built;
the sampling branch, the OTA, the CMFB, the clock generator and the whole
integrator follow, as signoff/pending lists.

## Set-up

On a machine with ngspice, xschem, Magic, Netgen, KLayout, the sky130A kit
under `$PDK_ROOT` and Python 3.11, two commands build and test everything:

    make          # virtual environment, tables, sizing, netlists and layouts
    make test     # the tests, after the agreement run of finsizer compare

`make signoff` runs the sign-off. The steps can also be run one by one:

| command | result |
|---|---|
| `finsizer tables` | build/tables/DEVICE_CORNER.npz for nfet_01v8_lvt and pfet_01v8_lvt at every corner |
| `finsizer size designs/first_integrator.toml` | build/sizing/first_integrator.json |
| `finsizer netlist` | build/spice/CELL.spice from xschem/CELL.sch with the sizes filled in |
| `finsizer layout` | build/gds/CELL.gds |
| `finsizer compare --extracted` | build/compare/ron.md, the predicted on-resistance against ngspice |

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

## Layout of the repository

| path | contents |
|---|---|
| finsizer/ | the Python package |
| designs/ | design targets, one TOML file for each block |
| xschem/ | schematics and symbols |
| benches/ | ngspice decks |
| signoff/ | sign-off configuration, the locked limits and pending |
| tests/ | tests, tests/cases (own inputs), tests/fixtures (files from elsewhere) |
| doc/ | datasheets and the review table |
| .ci/run | the CI script |
