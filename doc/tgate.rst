=======================================
Bulk-switched transmission gates
=======================================

1. Design
=========

tgate_in (F1d) and tgate_ref (F2d1 and F2d2) are the CMOS transmission gates
of the sampling branch of the first integrator. Both cells have the same
circuit and differ only in their sizes. The main devices MN (nfet_01v8_lvt)
and MP (pfet_01v8_lvt) conduct between the driven terminal a (the input or a
reference) and the bottom plate b while en is high.

The bulk of each main device follows terminal a while the gate conducts and
is held at its rail while the gate is off, so that no well junction is
forward-biased when the bottom plate swings between 0.25 V and 1.25 V. MN
sits with its bulk switch MNB in an isolated p-well (net pw) inside a deep
n-well that is tied to vdd. MP sits with its bulk switch MPB in its own
n-well (net nw). MNR holds pw at vss and MPR holds nw at vdd while the gate
is off. MNR sits in the substrate and MPR in an n-well at vdd, so that
neither junction of a rail switch is forward-biased while its well follows
a.

The gates are sized by ``finsizer size`` from the device tables with
equations 10 and 11 of "A Multi-Mode Sigma-Delta ADC for GSM/WCDMA/WLAN
Applications" (section 4.1). Equation 10 takes mu Cox and V_TH from the
tables at V_SB = 0, which holds for a conducting bulk-switched gate. The
effective mu Cox at each gate drive is taken from the drain current at the
first two V_DS steps of the table, extrapolated to V_DS = 0, because the
operating-point gds of the kit models leaves out their source and drain
resistance. Equation 11 sets (W/L)_P/(W/L)_N to mu_n/mu_p, which the tables
give as 6.42 at tt with 0.3 V of overdrive (255.64 uA/V^2 against
39.85 uA/V^2 at L = 0.35 um and fingers of 4.0 um).

The input gate must settle a 1 V bottom-plate step to -70 dB within the
tracking phase of the slowest clock. Equation 14 of the same paper
(section 4.4) gives 6.59 ns for delays and edges 1.5 times the typical ones
(0.45 ns delay, 0.225 ns edges, 0.1 ns gap). With Cs = 2 pF and the
250 ohm of the top-plate switch F1, the highest on-resistance from 0.25 V
to 1.25 V must stay below 158.7 ohm at every corner. The input gate is then
widened until the tracking model of the sampling branch predicts its SFDR
target (doc/sampling_branch.rst), which sets its width. The reference gate
must stay below 150 ohm at refn = 0.25 V and refp = 1.25 V at every corner.
Both gates are sized with a margin of 1.1 on these limits.

2. Ports
========

The ports of both cells are listed in the next table.

.. list-table::
   :header-rows: 1
   :widths: 10 12 60

   * - port
     - direction
     - description
   * - a
     - inout
     - driven terminal (input for tgate_in, refp or refn for tgate_ref), followed by both wells while the gate conducts
   * - b
     - inout
     - bottom plate of Cs
   * - en
     - in
     - high while the gate conducts
   * - enb
     - in
     - complement of en
   * - vdd
     - supply
     - 1.5 V, deep n-well and the n-well of MPR
   * - vss
     - supply
     - ground, the only substrate tap

3. Sizes
========

The sizes in the next table are those of ``finsizer size
designs/first_integrator.toml`` (build/sizing/first_integrator.json). W is
the total width over all fingers, and every length is 0.35 um. Every finger
of MN and MP is 4.0 um wide, a finger width of the device tables, so that
the sizing reads the model bin in which the devices are drawn. The PMOS
takes the whole number of fingers next above mu_n/mu_p times the NMOS
fingers. The bulk switches keep a single finger of 1.0 um and are not sized
from the tables.

.. list-table::
   :header-rows: 1
   :widths: 12 20 20 20 20

   * - cell
     - MN (W um, nf)
     - MP (W um, nf)
     - MNB, MPB, MNR, MPR
     - area (um^2)
   * - tgate_in
     - 48.0, 12
     - 308.0, 77
     - 1.0, 1
     - 701.4 (14.59 x 48.08 um)
   * - tgate_ref
     - 24.0, 6
     - 156.0, 39
     - 1.0, 1
     - 506.7 (15.23 x 33.27 um)

The input gate is set by the SFDR target at ss_cold, where the NMOS and
the PMOS both have little overdrive near 0.7 V. The reference gate is set by ss_hot at refn,
where only the NMOS conducts.

4. On-resistance
================

The on-resistance was predicted by equation 10 and simulated in ngspice with
1 mV across each gate (benches/tgate_ron.sp), on the schematic netlists and
on the netlists that signoff extracts from the layouts. The next table gives
the highest value over 0.25 V to 1.25 V and the values at 0.25 V, 0.75 V and
1.25 V, as predicted, schematic and extracted figures in ohm. All figures come
from the run of ``make test`` on 22 December 2026 on the code of commit
8b3815c (``finsizer compare --extracted``, report in
build/compare/ron.md).

.. list-table::
   :header-rows: 1
   :widths: 12 10 22 18 18 18

   * - cell
     - corner
     - highest
     - at 0.25 V
     - at 0.75 V
     - at 1.25 V
   * - tgate_in
     - tt
     - 46.6 / 48.6 / 46.5
     - 42 / 45 / 42
     - 41 / 42 / 41
     - 21 / 23 / 21
   * - tgate_in
     - ss_hot
     - 66.5 / 67.9 / 66.4
     - 62 / 63 / 60
     - 55 / 56 / 55
     - 26 / 27 / 26
   * - tgate_in
     - ss_cold
     - 90.6 / 89.6 / 90.1
     - 38 / 41 / 38
     - 86 / 84 / 85
     - 22 / 23 / 22
   * - tgate_in
     - ff_cold
     - 31.2 / 33.5 / 31.2
     - 27 / 30 / 27
     - 29 / 30 / 29
     - 17 / 18 / 17
   * - tgate_ref
     - tt
     - 92.9 / 97.0 / 92.8
     - 85 / 89 / 84
     - 81 / 83 / 81
     - 42 / 45 / 42
   * - tgate_ref
     - ss_hot
     - 132.7 / 135.6 / 132.5
     - 123 / 126 / 121
     - 109 / 110 / 109
     - 51 / 54 / 51
   * - tgate_ref
     - ss_cold
     - 180.3 / 178.3 / 179.2
     - 77 / 82 / 77
     - 170 / 167 / 168
     - 43 / 46 / 43
   * - tgate_ref
     - ff_cold
     - 62.3 / 67.0 / 62.3
     - 55 / 60 / 54
     - 58 / 60 / 58
     - 33 / 36 / 33

Every one of the 328 points (two cells, four corners, 41 levels) lies within
the 15 % band of the plan between prediction and schematic. The largest
difference is -9.4 % (tgate_in, ff_cold, 0.25 V). The extracted netlist lies
within 6.5 % of the prediction at every point. The schematic reads up to 10.8 %
above the extracted netlist where one device carries the current, because the
kit's symbol gives each device source and drain squares (nrd = nrs = 0.29/W),
which the table sweeps and the extraction do not carry. A single check of one NMOS
(13.8/0.35 um, three fingers, ff_cold, 0.25 V) in ngspice gave 104.6 ohm with
those squares and 94.6 ohm without.

The sign-off run (``signoff run signoff/first_integrator.toml``) holds the
extracted gates to the project's rows at every corner. Its spec group
(``--only spec -j 4``, 22 December 2026, code of commit 8b3815c) gave
90.073 ohm for tgate_in_ron (ss_cold, limit 158 ohm) and 120.59 ohm for
tgate_ref_ron (ss_hot, limit 150 ohm).

.. figure:: tgate_ron.png

   On-resistance against terminal voltage at each corner: equation 10
   (lines), schematic (dots) and extracted (crosses). Made by
   ``finsizer compare --extracted`` and copied by ``make doc``.

The kinks of the predicted curves lie where one device crosses its threshold,
because equation 10 leaves out conduction below threshold.

5. Layout
=========

``finsizer layout`` draws each device with Magic's generator and places and
wires them with klayout.db. The isolated p-well with MN and MNB lies at the
bottom inside its deep n-well, whose n-well ring is tapped to vdd and holds
MPR. MNR sits in its own vss ring in the substrate, and MP with MPB in an
n-well ring tapped to nw at the top. Terminals a and b run on met2, en and
enb on met3, and vdd and vss on met1. Both cells pass signoff drc (the
KLayout deck and Magic's full rules), lvs and pex
(``signoff run signoff/first_integrator.toml --only drc,lvs,pex`` on
22 December 2026, code of commit 8b3815c). The extracted wiring
capacitance is 231.0 fF for tgate_in and 145.7 fF for tgate_ref (same run).

6. Device tables
================

The tables behind the sizing are shown in the next figure at tt for each
length of the grid.

.. figure:: gmid_tt.png

   gm/ID against ID/W and gm/gds against gm/ID of nfet_01v8_lvt and
   pfet_01v8_lvt at tt, fingers of 4.0 um, |VDS| = 0.75 V, VSB = 0. Made by
   ``finsizer.lookup.plot_gmid`` through ``make doc``.
