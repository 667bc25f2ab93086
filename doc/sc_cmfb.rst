=================================
Switched-capacitor CMFB of fc_ota
=================================

1. Design
=========

sc_cmfb sets the output common mode of fc_ota through its input vcmfb. On
each side a sense capacitor Cc joins the output to vcmfb, and a refresh
capacitor Cr is charged between vcm and cmfb_bias in F1 and placed beside
Cc in F2 ("finsizer architecture", section 3.4). cmfb_bias is the level of
vcmfb at which the OTA's vcmfb devices MCN and MCP carry their nominal
current, from the replica branch MPB3 and MCR of the OTA, so the block needs
no bias port. In steady state no charge moves when Cr joins Cc, and the
outputs sit at vcm + (vcmfb - cmfb_bias), where vcmfb is the level that the
OTA needs. Any error in the start-up charge of Cc falls by Cc / (Cc + Cr)
each clock.

Cc and Cr are cap_mim_m3_1 units of 25 fF. Their bottom plates face the
outputs and vcm, because vcmfb and the gate-side plate of Cr are the
high-impedance nodes. Each of the eight switches on a side pair is an
nfet_01v8_lvt and a pfet_01v8_lvt of 1.3/0.35 um with their bulks at the
rails. The NMOS conducts in F1 or F2 and the PMOS in its complement.
xschem/sc_cmfb.sch is written by xschem/draw_sc_cmfb.py. The cell holds no
ideal element.

2. Ports
========

The ports are listed in the next table in the order of the symbol.

.. list-table::
   :header-rows: 1
   :widths: 18 10 60

   * - port
     - direction
     - description
   * - outp, outn
     - in
     - OTA outputs, sensed through Cc
   * - vcm
     - in
     - output common-mode reference, 0.70 V
   * - cmfb_bias
     - in
     - replica level of vcmfb from fc_ota
   * - vcmfb
     - out
     - common-mode control of fc_ota
   * - f1, f1b, f2, f2b
     - in
     - clock phases and their complements
   * - vdd, vss
     - supply
     - 1.5 V and ground

3. Sizing
=========

``finsizer size`` places Cc and Cr in whole units within the 0.1 pF of CMFB
load that plan section 9 budgets on each output, which gives four units a
side. The MIM side is 3.38 um, from 2 fF/um^2 and 0.15 um of edge growth,
rounded down to the 10 nm grid so that the units stay within the budget.
Cc must keep the feedback factor Cc / (Cc + C_g) of the common-mode loop at
0.12 or more, where C_g (186 fF to 199 fF over the corners) is the gate
capacitance of MCN and MCP at the OTA's predicted operating point. The
splits and their predicted errors after 32 clocks at the worst corner are
given in the next table, from the sizing result of commit c32fe08. The error is
the start error of 0.875 V decayed over the clocks plus the charge that the
switches leave on Cr each clock, which is half of the NMOS channel less half
of the PMOS channel at the levels vcm and vcmfb, from the tables.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20

   * - Cc units
     - Cr units
     - feedback factor
     - predicted error (mV)
   * - 1
     - 3
     - 0.111
     - 3.73
   * - 2
     - 2
     - 0.201
     - 5.59
   * - 3
     - 1
     - 0.273
     - 11.27

Two units of each are drawn (Cc = Cr = 50 fF). The predicted error of
5.59 mV at tt is over the 5 mV of the start-up check, and ``finsizer size``
lists it as a missed target. The PMOS of the switches is one finger, the
count from 1 to 4 that leaves the least channel charge at the worst corner
and level. Equation 10 gives an on-resistance of 3.1 kohm (ff_cold) to
195 kohm (ss_cold) for a switch at these levels, because at ss_cold both
devices are near threshold at 0.7 V. A DC sweep of one switch at 0.69 V
in ngspice gave 35 kohm at ss_cold, which equation 10 does not see because
it leaves out the conduction below threshold.

4. Bench
========

benches/cmfb_startup.sp closes the integrator around fc_ota and sc_cmfb:
the sampling branch with both inputs at 0.75 V, Ci = 4 pF, 0.4 pF at each
summing node and 0.6 pF on each output. The DUT is sc_cmfb, and the branch
and the OTA are their schematic netlists. The bench clocks follow the
generator's predicted timing of the corner, and d alternates each clock, so
the outputs step by 0.5 V differential each way around zero. Every node of
the integrator's capacitors (outputs, summing nodes and vcmfb) is held at
vss for the first run and at vdd for the second, released 1 ns before F1
first falls, and the runs last 33 clocks. The runner benches/cmfb_startup.py
reads the outputs from wrdata files and computes the common-mode error,
(v(outp) + v(outn))/2 - vcm, 50 ps before the end of F2 and before the end
of F1 in each clock. The figure cm_error_mv is the larger of the two after
32 clocks, from either rail. It is held against a hand calculation on
synthetic waveforms in tests/test_cmfb_bench.py.

``finsizer compare`` compares cm_error_mv with its limit of 5 mV on the
schematic at every corner. Where the limit is missed, compare looks up the
row finsizer:cell:sc_cmfb:startup in signoff/pending and fails if the row is
absent, and the test test_cmfb_start_up_within_the_limit_at_every_corner
(tests/test_compare.py) lists it as a miss. The start-up error is not a row
of the sign-off, because the locked pending list holds no row under which a
new row of the sign-off could stand open, so no ``signoff run`` holds it.
The limit is missed at every corner, and signoff/pending lists it.
``make compare-corners`` runs the bench on the extracted cell at every
corner outside CI and reports the figures, with the same look-up in
signoff/pending.

5. Figures at every corner
==========================

The schematic figures are those of ``finsizer compare --extracted`` in the
run of ``make test`` of 2026-12-23 (build/compare/clocking.md). The
extracted figures are those of ``make compare-corners`` of 2026-12-23
(``finsizer compare --corners``, build/compare/corners/clocking.md). Each
figure is the worse of the two starts. ``signoff run`` does not run the
bench, because no row of the sign-off uses it.

.. list-table::
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - predicted error (mV)
     - 5.59
     - 4.91
     - 0.05
     - 5.50
   * - cm_error_mv, schematic
     - 33.5
     - 73.7
     - 121.2
     - 21.6
   * - cm_error_mv, extracted
     - 40.2
     - 80.3
     - 139.6
     - 26.8

The outputs settle within about ten clocks from either rail, and what stays
is a steady offset. In the run of ``finsizer compare --extracted`` on
commit c32fe08 (2026-12-23), the offset at tt on the schematic was
+16.6 mV at the end of F2 and +35.7 mV at the end of F1 from vss, and
+17.3 mV and +38.3 mV from vdd. The start-up at tt on the schematic is
plotted below (made by ``finsizer compare`` and copied by ``make doc``).

.. image:: sc_cmfb_startup.png

6. Attempts on the start-up error
=================================

The offset has two parts, which the runs of this section separate.

- At the end of F2 the outputs sit about 13 mV above vcm at tt because
  cmfb_bias is 13 mV below the vcmfb that the OTA needs. MCR is a diode at
  VDS = VGS, about 0.6 V, while MCN and MCP work at the folding nodes, about
  0.2 V. A source of 13 mV between cmfb_bias and the CMFB took the error at
  the end of F2 to 2.8 mV to 4.0 mV.
- Between F2 and F1 the outputs move up by a further 19 mV to 23 mV. A probe
  of the tt run found vcmfb 10.2 mV, the tail node of the OTA 5.4 mV and the
  summing nodes 6.7 mV higher at the end of F1 than at the end of F2, and the
  loop moves the outputs by (2 Cc + C_g)/(2 Cc) times the change of vcmfb.
  The shift goes with the tail's output resistance (attempt 2 below), and
  the mechanism was not separated further.

Three attempts were run at tt on copies of the schematic deck (before the
last re-sizing of the clock generator, with the bench clocks of that
sizing). Each figure is the largest over the last three clocks and both
starts.

.. list-table::
   :header-rows: 1
   :widths: 50 16 16 16

   * - attempt
     - end of F2 (mV)
     - end of F1 (mV)
     - cm_error_mv
   * - drawn design
     - 18.6
     - 41.5
     - 38.3
   * - 1. replica cascoded by an NMOS at vbnc, so that MCR works at the
       folding-node voltage
     - 8.2
     - 31.7
     - 28.2
   * - 2. attempt 1 with a PMOS cascode at vbpc in the replica, and the tail
       M0 and its diode MPB1 at L = 1.0 um
     - 32.0
     - 39.5
     - 36.2
   * - 3. Cc of 3 units and Cr of 1 unit, with the replica offset removed by
       the 13 mV source
     - 3.7
     - 18.9
     - 18.0

The longer tail of attempt 2 removes most of the shift between F2 and F1
(5 mV to 7 mV), but it moves the current balance of the OTA, and the replica
then misses by about 30 mV. A replica that follows the OTA's balance at
every corner and a tail of higher output resistance are needed together, and
both change the OTA, whose rows are signed off. They are not built. Smaller
switches (0.42 um) made the error larger (55 mV at tt), because the refresh
no longer completes in F1.

7. Layout
=========

``finsizer layout`` draws the cell from the sizing result
(finsizer/layout/sc_cmfb.py). The n side mirrors the p side about the
centre line. The NMOS sit in one vss tap ring with the PMOS above them in
one vdd n-well ring. Outside the rings each side has six met3 trunks (out,
vcm, ro, cmfb_bias, rg, vcmfb), and one row of two Cr units and one of two
Cc units. The clocks, vcm, cmfb_bias and vcmfb cross the centre line on
met2. The cell is 47.6 um by 18.3 um and passes signoff drc, lvs (24
devices, 11 ports) and pex in the sign-off run of 2026-12-23 on commit
c32fe08.

The picture below is drawn by ``make doc`` with
finsizer.layout.picture.layout_picture from build/gds/sc_cmfb.gds. It shows
every level of the cell hierarchy in the default colours of KLayout, zoomed
to fit the cell.

.. image:: sc_cmfb_layout.png
