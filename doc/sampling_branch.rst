================
Sampling branch
================

1. Design
=========

sampling_branch is the bottom-plate-sampled input branch of the first
integrator, both sides in one cell. On each side the input gate F1d
(tgate_in) tracks the input onto the bottom plate of Cs while the top plate
is held at VCMI by the top-plate switch F1. F1 opens first, so the charge on
the top plate is fixed while F1 sees only VCMI, and F1d opens after it. In
the phase F2 the reference gate F2d1 or F2d2 (tgate_ref) drives the bottom
plate to a reference and F2 connects the top plate to the summing node, so
each period moves Cs (Vin - Vref) onto the summing node. For d = 1 (F2d1)
the inp side takes refp and the inn side refn, and for d = 0 (F2d2) the
references are exchanged.

Cs is two 1 pF MIM units (sky130_fd_pr__cap_mim_m3_1) on each side, with the
top plates (capm and met4) towards F1, F2 and the summing nodes and the
bottom plates (met3) towards the gates. F1 and F2 are CMOS switches whose
NMOS and PMOS are of equal size, which is equation 13 of "A Multi-Mode
Sigma-Delta ADC for GSM/WCDMA/WLAN Applications" (section 4.1) at equal
lengths. The gates are the bulk-switched cells of doc/tgate.rst.

The sizing (``finsizer size``) works in the following order.

1. F1 and F2 are sized from the tables by equation 10 for their highest
   on-resistance at VCMI = 0.45 V over all corners, with the bulks at the
   rails and a margin of 1.1: 250 ohm for F1 and 60 ohm for F2. The PMOS is
   off at VCMI at every corner and only balances the NMOS for charge
   injection.
2. The input gate is sized for the settling target of equation 10. A 1 V
   bottom-plate step must settle to -70 dB within the tracking phase of
   equation 14 (6.59 ns with the clock edges at 1.5 times their typical
   value) through Cs = 2 pF and F1, which leaves 158.7 ohm for the gate.
3. The input gate is then widened, with the PMOS kept at mu_n/mu_p times the
   NMOS by equation 11, until the tracking model of section 5 predicts an
   SFDR of 75.5 dB at ss_cold.
4. The reference gates are sized for 150 ohm at refn and refp.

A target that no width within the limit of 400 um meets keeps the nearest
size, is written to the sizing result under "misses", and is printed.

2. Ports
========

The ports are listed in the next table in the order of the symbol.

.. list-table::
   :header-rows: 1
   :widths: 18 10 60

   * - port
     - direction
     - description
   * - inp, inn
     - in
     - differential input, common mode 0.75 V, driven by an ideal source
       (no source impedance) in every figure of this datasheet
   * - refp, refn
     - in
     - DAC references, 1.25 V and 0.25 V, from ideal sources in every
       figure of this datasheet
   * - vcmi
     - in
     - OTA input common mode, 0.45 V, to which F1 resets the top plates,
       from an ideal source in every figure of this datasheet
   * - sump, sumn
     - inout
     - summing nodes (OTA inputs), to which F2 connects the top plates
   * - f1, f1b
     - in
     - F1 and its complement, top-plate switch to vcmi
   * - f1d, f1db
     - in
     - F1d and its complement, input gates
   * - f2, f2b
     - in
     - F2 and its complement, top-plate switch to the summing node
   * - f2d1, f2d1b
     - in
     - F2d1 and its complement, inp side to refp and inn side to refn
   * - f2d2, f2d2b
     - in
     - F2d2 and its complement, inp side to refn and inn side to refp
   * - vdd, vss
     - supply
     - 1.5 V and ground

3. Sizes
========

The sizes in the next table are those of ``finsizer size`` on the design
file designs/first_integrator.toml. Every length is 0.35 um, and W is the
total width over all fingers. Every finger of the gates and of F1 and F2 is
4.0 um wide, a finger width of the device tables, so that the sizing reads
the model bin in which the devices are drawn.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - device
     - NMOS (W um, nf)
     - PMOS (W um, nf)
     - highest on-resistance (predicted)
   * - F1d, tgate_in (two)
     - 48.0, 12
     - 308.0, 77
     - 90.6 ohm at ss_cold, 0.25 V to 1.25 V
   * - F2d1, F2d2, tgate_ref (four)
     - 24.0, 6
     - 156.0, 39
     - 123.2 ohm at ss_hot, refn and refp
   * - F1 (two)
     - 24.0, 6
     - 24.0, 6
     - 206.7 ohm at ss_hot, VCMI
   * - F2 (two)
     - 92.0, 23
     - 92.0, 23
     - 53.9 ohm at ss_hot, VCMI
   * - Cs unit (four)
     - MIM 22.21 x 22.21 um
     -
     - 1.000 pF nominal (2 fF/um^2 on a side 0.15 um longer)

Until the clock generator was built, the benches clocked the branch with
the delay and edges that the sizing predicted for the generator at each
corner. The typical values (delay 0.3 ns, edges 0.15 ns, gap 0.1 ns) were
scaled by the slower of VDD/I_on of the NMOS and the PMOS against tt, with
I_on read from the tables at VGS = VDS = VDD, L = 0.35 um and fingers of
4.0 um. The next table gives that prediction. The benches now take their
phases from a run of the generator's schematic at their corner and sample
(section 5).

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - corner
     - factor
     - delay (ns)
     - edges (ns)
     - t_nol (ns)
   * - tt
     - 1.000
     - 0.300
     - 0.150
     - 0.550
   * - ss_hot
     - 1.321
     - 0.396
     - 0.198
     - 0.695
   * - ss_cold
     - 1.287
     - 0.386
     - 0.193
     - 0.679
   * - ff_cold
     - 0.758
     - 0.227
     - 0.114
     - 0.441

Note that the settling target of step 2 takes 1.5 times the typical delay
and edges at the sizing corner, more than the 1.29 of this prediction at
ss_cold, until the clock generator is drawn.

4. Tracking model
=================

The tool predicts the SFDR of the branch with a first-order model of each
side (finsizer/tracking.py). Each tracking phase starts with the bottom plate
at the reference of the F2 before it and lasts Ts/2 - t_nol of the corner.
The voltage across Cs follows the input through the gate's equation-10
resistance, read at the middle of the input and the bottom plate, and F1's
constant resistance at VCMI. While F1's gate falls, its conductance falls
with its overdrive and half of its channel charge (the gate capacitance of
the tables times the overdrive) enters the top plate. The share that stays
on Cs depends on the gate's resistance, and so on the signal. Each sample
then moves Cs (v - Vref), and the 64-point spectrum of the differential
charge gives the SFDR, the lower of d = 1 and d = 0. The model is tested
against a hand-worked third harmonic (R = R0 + R2 (v - 0.75)^2 gives
R2 A^2 Cs w / 4, 74.1 dB for R2 = 1000 ohm/V^2, A = 0.25 V, Cs = 2 pF and
1 MHz) and on a constant
resistance, which gives no spur above the numerical floor.

The model leaves out the bottom plate's own capacitance, the junctions of
the gates and the PMOS of F1, and the spread of the channel charge over the
fall time.

5. SFDR
=======

sampler_sfdr (benches/sampler_sfdr.sp, run by benches/sampler_sfdr.py)
clocks the branch with the phases of the clock generator's schematic
simulated at its corner and sample (doc/clock_generator.rst, section 6),
drives a 1 MHz tone of 0.25 V peak on each side around 0.75 V from ideal
voltage sources, holds refp, refn, vcmi and the summing nodes with ideal
sources, and integrates the charge into each of them. After 3 lead-in
periods the charges of 64 periods give the sequence. Each bit (d = 1 and d = 0) runs in a separate ngspice run, the two
side by side, with the DAC phase of the other bit held off. Each run
measures Cs of the corner on a bench-side pair of MIM units, and the runner
refuses a pair whose two values of Cs differ by more than 1e-9 of Cs,
because the two runs must be the same mismatch sample. The post script
benches/sampler_fft.py takes the 64-point spectrum of the differential
charge, refuses a run without exactly 64 samples after the lead-in, with a
NaN, or with a fundamental more than 1 dB from Cs times 0.5 V, and prints
the lower SFDR of the two runs.

The bench has two forms, which differ only in the simulator settings. Both
integrate by the trapezoidal rule. The full form runs at reltol = 3e-4 with
steps no longer than the shortest simulated clock edge. The short form runs
at reltol = 1e-3 with steps of up to 16 such edges. The sign-off runs the
short form (signoff/first_integrator.toml, [vars] form = "short"), and
``make full-forms`` runs the full form outside CI. The next table compares
the two forms on the extracted branch in runs of 2026-12-23, and on the
linear stand-in branch of tests/test_sampler_bench.py at tt.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - run
     - short form (dB)
     - full form (dB)
   * - extracted branch, ss_cold
     - 73.379
     - 73.350
   * - extracted branch, tt
     - 97.8
     - 97.7
   * - linear stand-in branch, tt
     - 108.5
     - above 130

The numerical floor of the short form lies near 85 dB to 90 dB, so a figure
above it can read lower in the short form than in the full form. In the
8-core CI run of commit c1ec525 the short form gave 86.1 dB at ff_cold on
the extracted branch, where the spec-only sign-off run of commit a3760f8,
before the forms, gave 98.6 dB, and the least of the ten samples at tt was
90.2 dB against 94.8 dB. tests/test_forms.py
holds the short form of the CI sign-off run against the recorded figures of
the full form at ss_cold within 0.3 dB.

The next table gives the SFDR at each corner as predicted by the tracking
model, simulated on the schematic, and simulated on the extracted branch.
The schematic figures at tt and ss_cold come from ``finsizer compare
--extracted`` in the run of ``make test`` of 2026-12-23 (report
build/compare/branch.md). The schematic figures at ss_hot and ff_cold come
from ``make compare-corners`` of 2026-12-23 (``finsizer compare
--corners``, report build/compare/corners/branch.md), which runs outside CI
and only reports them. The extracted figures are those of the row
sfdr_corners in the spec-only sign-off run of 2026-12-23, which ran the full
form of sampler_sfdr before the sign-off took the short forms.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - corner
     - predicted (dB)
     - schematic (dB)
     - extracted (dB)
     - prediction less schematic (dB)
   * - tt
     - 103.4
     - 94.2
     - 97.7
     - +9.3
   * - ss_hot
     - 100.0
     - 91.1
     - 89.5
     - +8.9
   * - ss_cold
     - 75.7
     - 75.8
     - 73.35
     - -0.1
   * - ff_cold
     - 101.2
     - 92.9
     - 98.6
     - +8.3

``finsizer compare --extracted`` holds the prediction within the 5 dB band
of the plan at tt and ss_cold only, and ``make compare-corners`` reports
ss_hot and ff_cold. The prediction holds ss_cold within the band. At tt it
is 9.3 dB high, a listed miss of the test suite. Note that the figures above
about 88 dB depend on the simulator's tolerances: on the previous sizing
(input gate 47.5/290 um) with chgtol = 1e-18 and abstol = 1e-14 the
schematic gave 96.7 dB at tt (6.4 dB below the prediction) and the extracted
branch 96.6 dB, while ss_cold moved by less than 0.3 dB. The sign-off
settings keep the row's corner exact and take half the time. In the run of
``make test`` on 22 December 2026 on the code of commit 8b3815c, the worst
spur on the extracted branch was the third harmonic at ss_cold and the
second at the other corners.

Every SFDR figure of this section comes from these ideal sources. A
resistance in series with the inputs lowers the SFDR. A copy of sampler_sfdr with 50 ohm in series with inp and inn and
10 ohm in series with refp, refn and vcmi was run in the short form on the
extracted branch (``signoff sim`` of 2026-12-24). It gave 72.83 dB at
ss_cold and 91.4 dB at tt, against 73.38 dB and 97.8 dB with ideal sources
in the CI run of commit c1ec525. At ss_hot and ff_cold it gave 86.7 dB and
88.2 dB, near the floor of the short form. The row sfdr_corners has its
least margin at ss_cold, where these sources leave 2.8 dB.

The sign-off (``signoff run signoff/first_integrator.toml``) holds three
rows of sampler_sfdr on the extracted branch, each at 70 dB or more. The
row sfdr_corners runs nominal devices at every corner, sfdr runs ten
mismatch samples at tt, and sfdr_cold_mismatch ten at ss_cold. A row with
samples runs only at the typical corner or at its listed corners, which is
why sfdr_corners is a row of its own. In the spec-only sign-off run of
2026-12-23 the row sfdr_corners gave the extracted column above (least
73.35 dB at ss_cold), sfdr at least 94.8 dB and sfdr_cold_mismatch at least
73.2 dB. The next table gives the rows sfdr and sfdr_cold_mismatch of
``signoff run signoff/first_integrator.toml --only spec -j 4`` on
22 December 2026 on the code of commit 8b3815c.

.. list-table::
   :header-rows: 1
   :widths: 30 20 25 25

   * - row
     - samples
     - least (dB)
     - greatest (dB)
   * - sfdr
     - ten at tt
     - 93.4
     - 96.2
   * - sfdr_cold_mismatch
     - ten at ss_cold
     - 73.3
     - 73.5

.. figure:: sampling_branch_spectra.png

   Spectrum of the differential charge (d = 1) on the schematic at tt and
   ss_cold, 64 samples of one tone period. Made by ``finsizer compare``
   and copied by ``make doc``.

6. Sizing history and attempts
==============================

The branch met the rows after one correction of the top-plate switch and
one attempt with the first lever of the plan, the gate width. The clock
booster was not needed. The runs are listed in the next table. Each is a
``signoff sim`` of sampler_sfdr on 22 December 2026 with chgtol = 1e-18,
abstol = 1e-14 and reltol = 1e-4, on the netlists of the sizing of its row.
Runs 2 to 5 used copies of the schematic netlist of run 1 with F1 edited by
hand.

.. list-table::
   :header-rows: 1
   :widths: 6 40 12 12 12 12

   * - run
     - branch
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - 1
     - F1 and F2 sized for 60 ohm (90 um); input gate 27.9/170 um for
       73 dB of the model without F1's opening; schematic
     - 76.0
     - 80.2
     - 66.4
     - 72.3
   * - 2
     - as 1 with F1 of 10 um; schematic
     - 93.7
     - 79.5
     - 58.4
     - 101.2
   * - 3
     - as 1 with F1 of 15 um; schematic
     - 95.2
     - 80.8
     - 67.9
     - 97.7
   * - 4
     - as 1 with F1 of 20 um; schematic
     - 96.0
     - 85.8
     - 71.2
     - 92.6
   * - 5
     - as 1 with F1 of 30 um; schematic
     - 91.4
     -
     - 70.9
     - 85.7
   * - 6
     - F1 for 250 ohm (21.5 um), input gate 31.15/190 um from the
       settling budget; schematic
     - 95.8
     - 87.5
     - 72.0
     - 91.8
   * - 7
     - as 6; extracted
     - 95.6
     - 86.8
     - 69.9
     - 97.6
   * - 8
     - attempt 1, gate width: input gate 49/300 um (78 dB of the model
       without F1's opening); schematic
     - 97.2
     - 90.0
     - 75.1
     - 93.3
   * - 9
     - as 8; extracted
     - 96.9
     -
     - 73.2
     -

Run 1 missed the row at ss_cold on the schematic. The sweep of runs 2 to 5
showed that F1 set the figure. F1 opens while the bottom plate is still
driven through the input gate, and the share of its channel charge that
stays on Cs depends on the gate's resistance, so a wide F1 distorts. A
narrow F1 leaves the 1 V step unsettled instead (run 2). F1 was therefore
sized for 250 ohm, and the tracking model gained the opening of F1. Run 7
missed the row by 0.1 dB on the extracted branch. Attempt 1 widened the
input gate, which met the row with 3.2 dB to spare on the extracted branch
(run 9). The sizing now asks the model for 75.5 dB at ss_cold. On the
tables of a single 5 um finger this gave an input gate of 47.5/290 um in
fingers of 4.75 um and 5.0 um, while the tables held only 5.0 um. On the
tables at the drawn finger width of 4.0 um it gives the gate of section 3
(48/308 um) and the figures of section 5.

7. Planted fault
================

tests/faults/inverted_mobility_ratio.patch inverts equation 11 in a copy of
the project, and the fault's build (``make layouts``) sizes, netlists and
draws the branch again there. The faulted sizing gives the gates PMOS
narrower than their NMOS by mu_n/mu_p and meets neither the settling
target nor the SFDR target within the width limit of 400 um, so it keeps
NMOS of 400 um (input gate) and 376 um (reference gates) and lists both
misses. The next table gives the faulted branch's figures. They were run on
the faulted sizing of the tables of a single 5 um finger, which kept
reference gates of 350 um, and have not been run again on the tables at
the drawn finger width.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - run
     - samples
     - SFDR (dB)
   * - ``signoff run --only faults``, fails = spec:sfdr (first form of the
       entry), extracted
     - ten at tt
     - 71.9 to 72.3
   * - sign-off run of the CI script, fails = spec:sfdr_cold_mismatch,
       extracted
     - ten at ss_cold
     - 63.3 to 64.1
   * - ``signoff sim`` of the faulted copy, schematic
     - none
     - 73.9 (tt), 63.5 (ss_hot), 65.8 (ss_cold), 83.5 (ff_cold)

Every fundamental passed the 1 dB check. Because the sign-off runs spec:sfdr
only at tt, where the faulted branch still reaches 72 dB, the fault entry
named spec:sfdr_cold_mismatch in the second run of the table, which the
faulted branch failed by about 6 dB. The entry now names spec:sfdr_corners,
which holds the nominal branch at every corner and which the faulted branch
fails at ss_cold. No figure of a run with this entry is given here.

8. Real references
==================

sampler_ref (benches/sampler_ref.sp) drives the branch with refp = 1.25 V,
refn = 0.25 V and d alternating, and holds the input at one level in each
period (0.5 V to 1.0 V on inp in steps of 0.125 V, inn mirrored about
0.75 V), so that every level meets both references. On the schematic it
prints the peak forward current of every junction of every device in the
gates and switches. The extracted netlist has no device names, so there it
prints the peak forward voltage of every well (pw and nw of each gate)
against the gate's terminals instead. No row or check reads the well
voltages of the extracted branch, and only the schematic is checked for
forward junctions.

The next table gives, for each corner, the largest forward junction current
and the highest forward well voltage on the schematic, and the supply
current of the branch, from the run of ``make test`` on 22 December 2026 on
the code of commit 8b3815c (build/compare/branch.md).
``finsizer compare`` fails when a junction conducts 1 uA or more forward,
below the smallest forward current of design-review finding R1 (4.5 uA).

.. list-table::
   :header-rows: 1
   :widths: 14 26 14 22 12 12

   * - corner
     - largest forward junction
     - current (uA)
     - highest well against a terminal
     - vdd mean (uA)
     - vdd peak (uA)
   * - tt
     - XR2_N, MP drain
     - 8.2e-7
     - nw of XR2_N against a, 228 mV
     - 4.77
     - 1275
   * - ss_hot
     - XR1_P, MP drain
     - 6.4e-5
     - nw of XR1_P against a, 197 mV
     - 4.05
     - 918
   * - ss_cold
     - XR1_P, MP drain
     - 2.8e-7
     - nw of XR1_P against a, 297 mV
     - -2.99
     - 1053
   * - ff_cold
     - XR2_N, MPB drain
     - 2.4e-7
     - nw of XR2_N against a, 269 mV
     - 4.34
     - 1774

No junction is forward-biased at any corner: the largest current is 64 pA.
The wells rise up to 297 mV against a terminal only while they switch. The
supply carries the wells' charging current, and at ss_cold the branch
returns charge to vdd on average.

The charge moved in each period is held to Cs (Vin - Vref) with Cs measured
at the corner. Each side moves 8.5 % to 12.7 % more on the schematic, the
charge of the top-plate switches, which is the same on both sides, and the
differential charge is 0.26 % to 0.57 % off, a shift of the two DAC levels.
On the extracted branch the wiring between the plates adds 4 % to 5 % to
Cs. These are linear errors of a one-bit loop and fail the 0.1 % of the
plan's bench, which stays open in signoff/pending. The row
ref_charge_linearity holds what is left after fitting the gain, the offset
and the two DAC levels, at most 0.1 % of Cs x 1 V. It is 0.0019 % to 0.0109 % on the
schematic and 0.0028 % to 0.0116 % on the extracted branch (the same run of
22 December 2026).

9. Layout
=========

``finsizer layout`` places the two sides as mirror images about the
vertical axis. From the bottom, met4 lines carry refp, refn and the six gate
clocks, then the gates of each side lie from the axis outwards (XR2, XR1,
XIN), then the met3 bus of the bottom plates, the two MIM units of each
side with their top plates upwards, the met4 bus of the top plates, F1 and
F2, and met3 lines with f1, f1b, f2, f2b, vcmi, sump and sumn. The cell is
124.10 x 106.70 um (13241 um^2). In ``signoff run
signoff/first_integrator.toml --only drc,lvs,pex`` on 22 December 2026 on
the code of commit 8b3815c it passes drc (the KLayout deck and Magic's
full rules), lvs and pex, with 1745.5 fF of extracted wiring capacitance.

.. figure:: sampling_branch_layout.png

   Layout of sampling_branch. Made by ``finsizer.layout.picture`` through
   ``make doc``.

10. Open items
==============

The following items stay open and are listed in signoff/pending.

- The charge of each period against Cs (Vin - Vref) within 0.1 % (section 8).
