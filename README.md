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

## Sign-off

The project needs the `signoff` command of the machine. It is the sign-off:
`signoff run signoff/first_integrator.toml` checks the layouts, LVS,
extraction and every row of the specification at every corner. Only a last
line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing
item is in signoff/pending, which lists what is not met or not built yet.

## Packages

The Python dependencies are NumPy, SciPy and matplotlib from PyPI, and
pytest for the tests.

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
