===============
Clock generator
===============

1. Design
=========

clock_generator makes the ten clock phases of the first integrator from the
single 64 MHz input clk. F1 is high while clk is low, and F2 follows the
rising edge of clk. F1d and F2d are copies of F1 and F2 whose falling edges
are delayed, so that the bottom plate of Cs opens after its top plate, while
their rising edges follow those of F1 and F2. The DAC phases F2d1 and F2d2
are F2d gated by the bit d, which is captured on the rising edge of clk that
ends F1 and applied in the F2 that follows it ("finsizer architecture",
section 3.5). For d = 1, F2d1 switches the inp side of the sampling branch
to refp. Every phase has its complement for the PMOS of the transmission
gates.

The cell is drawn from the project's own inverters and two-input NAND gates
in nfet_01v8_lvt and pfet_01v8_lvt. No standard cell of the kit is used,
and the cell holds no ideal element. The gate list is that of
finsizer.sizing.clock_generator.gates(), and xschem/clock_generator.sch is
written from it by xschem/draw_clock_generator.py.

The core is a pair of cross-coupled NAND gates. x1 = NAND(clkb, x2d) is low
while F1 is to be high, and x2 = NAND(clkd, x1d) while F2 is to be high,
where x1d and x2d are x1 and x2 after a delay chain of two inverters and
clkd is clk after two inverter pairs. Each phase is then taken through two
NAND gates and an output driver:

- p1 = NAND(x1, vdd) for F1 and p1d = NAND(x1, x1d) for F1d. p1d rises
  with x1 and falls only after x1d, so that only the falling edge of F1d is
  delayed. F2 and F2d follow from x2 in the same way.
- u = NAND(p, vdd) for F1, F1d and F2, and u = NAND(p2d, q) and
  NAND(p2d, qb) for F2d1 and F2d2, which matches the delay of every phase.
- The driver takes u through inverter A, then inverter B to the
  complement, and inverters C and D to the phase. B and D drive the gates of
  the switches.

Because x2 waits for x1d and x1 for x2d, F2 can start only after F1d has
started to fall, and F1 only after F2d1 and F2d2. The gap between the
phases is therefore set by gates, which track each other over the corners,
and not by a fixed delay. The length of the cross-coupled NAND gates sets
the gap (0.75 um). The two inverter pairs on the clk input of x2 hold F2
high for longer after clk falls, which gives the integrating phase part of
the time that the tracking phase does not need.

d is captured by a master-slave flip-flop of NAND latches. The master is
open while clk is low. Its enable mce comes from an inverter of its own
(L = 0.5 um), which places the window in which d must hold still around the
rising edge of clk. The slave is open while clk is high and drives q and qb.

2. Ports
========

The ports are listed in the next table in the order of the symbol.

.. list-table::
   :header-rows: 1
   :widths: 22 10 60

   * - port
     - direction
     - description
   * - clk
     - in
     - 64 MHz clock, 50 % duty cycle, F1 high while clk is low. The port
       presents about 1.6 pF (section 4). The timing rows hold for edges of
       0.1 ns at the port, as the bench drives it.
   * - d
     - in
     - DAC bit, captured on the rising edge of clk
   * - f1, f1b
     - out
     - top-plate switch of the tracking phase and its complement
   * - f1d, f1db
     - out
     - input gates tgate_in, falling edge delayed
   * - f2, f2b
     - out
     - top-plate switch of the integrating phase and its complement
   * - f2d1, f2d1b
     - out
     - reference gates for d = 1 (inp side to refp, inn side to refn)
   * - f2d2, f2d2b
     - out
     - reference gates for d = 0
   * - vdd, vss
     - supply
     - 1.5 V and ground

3. Sizing
=========

``finsizer size`` sizes the generator from the device tables for the gate
capacitance that the sized switches put on each phase (sampling_branch,
tgate_in, tgate_ref and sc_cmfb). The loads at tt are listed in the next
table, from the sizing result of commit c32fe08.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20

   * - phase
     - load (fF)
     - complement
     - load (fF)
   * - f1
     - 118.5
     - f1b
     - 139.1
   * - f1d
     - 224.1
     - f1db
     - 1618.1
   * - f2
     - 422.4
     - f2b
     - 494.3
   * - f2d1, f2d2
     - 116.9
     - f2d1b, f2d2b
     - 824.3

The drivers B and D are sized for a full-swing edge of 0.15 ns at tt into
their load, a route of 40 fF to the switches and their own drains. Every
other gate is sized for a fanout of 4, and the gates of the flip-flop for a
fanout of 2. The PMOS to NMOS width ratio is 2.18, from the drive currents of
the tables at tt. Each net carries 25 fF of wiring, about the median of the
extracted cell, and each drain 0.8 fF/um of junction, which the tables leave
out. The largest devices are those of the driver of f1db (NMOS 176 um,
PMOS 388 um in fingers of 4.0 um). All lengths are 0.35 um except the
cross-coupled NAND gates (0.75 um) and the enable of the master (0.5 um).

The timing of every corner is predicted by walking each clk edge through the
gates. Each stage adds C VDD / (2 I) and one sixth of its input edge to the
50 % time and has an edge of C VDD / I, with I the average of the drive
currents at (VDD, VDD/2) and (VDD/2, VDD). The tool tries the lengths of
the delay chains and of the cross-coupled NAND gates, keeps those that give
every corner a gap of at least 1.5 times 0.1 ns and a falling-edge delay of
at least 0.2 ns at tt, and takes the one with the longest T_settle at the
slowest corner. T_settle is read by equation 14 of the multi-mode sigma-delta
paper (section 4.4), Ts/2 - t_nol - t_r - t_f, on the edges as the bench
reads them: from the end of the later rise of F2 and F2d to the start of the
fall of F2, less that fall. The predicted figures are given in the next
table, from the sizing result of commit c32fe08. They replace the factor of 1.5
on the typical timing that the sampling branch used before.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - corner
     - F1d delay (ns)
     - edge (ns)
     - t_nol (ns)
     - gap (ns)
     - T_settle (ns)
     - tracking (ns)
   * - tt
     - 0.534
     - 0.150
     - 1.133
     - 0.302
     - 7.102
     - 5.930
   * - ss_hot
     - 0.690
     - 0.195
     - 1.477
     - 0.406
     - 6.883
     - 5.367
   * - ss_cold
     - 0.508
     - 0.197
     - 1.027
     - 0.249
     - 7.254
     - 5.879
   * - ff_cold
     - 0.404
     - 0.114
     - 0.842
     - 0.213
     - 7.286
     - 6.403

The tracking time of F1d at ss_cold (5.88 ns) sets the settling target of
the input gate. The gate and the generator are sized in turn until the gate
stays the same. The F1d delay is above the 0.2 ns to 0.3 ns of the plan,
because the driver of F1d carries the 1.6 pF of f1db and is slower than that
of F1. t_nol is longer than the 0.55 ns of the plan for the same reason and
because of the gap, and T_settle is still at least 6.88 ns at every corner.

4. Bench
========

benches/clock_gen.sp drives clk at 64 MHz with 0.1 ns edges and loads the
generator with the schematic netlists of sampling_branch (with its gates) and
sc_cmfb at their operating levels, and with 40 fF of route on every phase.
The runner benches/clock_gen.py writes d as a PWL with five bits
(1, 1, 0, 0, 1). Each bit is held from 0.3 ns before its
capturing edge to 0.3 ns after it, and the other level is set in between.
d therefore changes just after every edge, and just before the edges whose
bit equals the one before. The run lasts six periods. The runner reads the
phases from a wrdata file and computes the figures with finsizer.waveforms.
An edge is a crossing of 50 % of the supply with its 10 % and 90 %
crossings, and its start and end are where a straight ramp through those
two points leaves and reaches the rails.

clk drives the gates of 282.6 um of NMOS and 382.5 um of PMOS (the input
inverter, the first inverter of the skew pairs, the enable of the master
and the two NAND gates of the slave). The gate capacitance of the tables
at mid-supply gives 1.44 pF for them at tt (1.10 pF at ss_cold to 1.50 pF
at ff_cold), and the extracted cell adds 0.20 pF of wiring on clk. Slower
or unequal edges at clk shorten T_settle, because F2 lasts about as long
as clk stays above the thresholds of the gates it drives, and a slow rise
or a rise delayed more than the fall shortens that time. In a copy of the
bench that drove clk through the kit's sky130_fd_sc_hd__clkbuf_4 and
sky130_fd_sc_hd__clkbuf_16 (``signoff sim`` of the extracted generator at
ss_hot and tt, 2026-12-24), clk rose in 3.3 ns to 3.5 ns and fell in
2.4 ns to 2.5 ns (10 % to 90 %) at ss_hot, F2 lasted 6.3 ns to 6.5 ns,
and T_settle was 6.15 ns, which fails clock_settle. At tt the same drive
gave 6.32 ns.

The figures are given in the next table. Each is the worst over the five
periods.

.. list-table::
   :header-rows: 1
   :widths: 22 60 18

   * - figure
     - definition
     - row
   * - gap_min_ns
     - least of the gap from the end of the fall of F1d to the start of the
       rise of F2d1 or F2d2 and from the end of their fall to the start of
       the rise of F1. True phases are paired with true phases and
       complements with complements. The cross pairs, from the NMOS gate of
       one switch to the PMOS gate of the other, are not in the figure.
     - clock_gap, at least 0.1 ns
   * - t_settle_ns
     - equation 14 on the simulated edges, as in section 3
     - clock_settle, at least 6.3 ns
   * - order
     - 1 when F1d and F1db switch off only after F1 and F1b have switched
       off, and F2d1 or F2d2 and their complements only after F2 and F2b
       (the start of each delayed edge after the end of the undelayed one)
     - clock_order, 1
   * - phase
     - 1 when F1 falls after the rising edge of clk and rises after its
       falling edge, and F2 starts to rise after F1 has fallen
     - clock_phase, 1
   * - capture
     - 1 when in every period the DAC phase of the bit at the capturing edge
       stays above 90 % between its edges and its complement below 10 %,
       while the other DAC phase stays below 10 % and its complement above
       90 % until the next edge
     - clock_capture, 1
   * - idd_ua
     - mean current of the generator's supply over the five periods
     - reported

Each of these figures is held against a hand calculation on synthetic
waveforms with cases just past each limit, on both edges and both senses,
and with missing or garbled waveforms (tests/test_waveforms.py,
tests/test_clock_bench.py).

The bench has two forms. The full form takes 400 time steps a period and
the short form 100. The sign-off runs the short form
(signoff/first_integrator.toml, [vars] form = "short"), and
``make full-forms`` runs the full form outside CI. In the runs of both forms
on the extracted generator at tt (``signoff sim`` of 2026-12-23 with
``-D form=full`` and with the short form), the gaps, delays, edges and
T_settle of the short form stayed within 0.9 ps of those of the full form
(T_settle 7.2859 ns against 7.2851 ns). tests/test_forms.py holds the short form of the CI
sign-off run against the recorded figures of the full form at tt within
2 ps, with the same order, phase and capture flags.

5. Figures at every corner
==========================

The schematic figures are those of ``finsizer compare`` (signoff sim of
clock_gen on the schematic netlists, 2026-12-23, with the bench of ten
periods that commit c32fe08 shortens to six). The extracted figures are
those of ``signoff sim signoff/first_integrator.toml clock_gen`` on the
extracted generator with the six-period bench of commit c32fe08
(2026-12-23). The ``signoff run`` of the same day with ten periods met every
row with the same gaps, T_settle, delays and edges, and within 1.2 % of the
supply current. A spec-only sign-off run of 2026-12-23 on commit a3760f8
(same design, six-period bench) gave clock_gap at least 0.175 ns and
clock_settle at least 7.097 ns, with order, phase and capture at 1 at every
corner. The run of ``make test`` of 2026-12-23 put T_settle on the schematic
within +0.8 % to +2.5 % of equation 14 at every corner.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - gap_min_ns, schematic
     - 0.162
     - 0.224
     - 0.152
     - 0.108
   * - gap_min_ns, extracted
     - 0.261
     - 0.360
     - 0.257
     - 0.175
   * - t_settle_ns, predicted
     - 7.102
     - 6.883
     - 7.254
     - 7.286
   * - t_settle_ns, schematic
     - 7.250
     - 7.055
     - 7.313
     - 7.417
   * - t_settle_ns, extracted
     - 7.285
     - 7.097
     - 7.396
     - 7.450
   * - F1d delay (ns), schematic
     - 0.428
     - 0.564
     - 0.443
     - 0.315
   * - F2d delay (ns), schematic
     - 0.203
     - 0.269
     - 0.214
     - 0.147
   * - F1d delay (ns), extracted
     - 0.470
     - 0.627
     - 0.500
     - 0.339
   * - F2d delay (ns), extracted
     - 0.264
     - 0.353
     - 0.289
     - 0.191
   * - largest edge (ns), schematic
     - 0.141
     - 0.181
     - 0.130
     - 0.107
   * - largest edge (ns), extracted
     - 0.153
     - 0.204
     - 0.148
     - 0.112
   * - order, phase, capture, schematic
     - 1, 1, 1
     - 1, 1, 1
     - 1, 1, 1
     - 1, 1, 1
   * - order, phase, capture, extracted
     - 1, 1, 1
     - 1, 1, 1
     - 1, 1, 1
     - 1, 1, 1
   * - idd (uA), schematic
     - 1812
     - 1744
     - 1501
     - 1885
   * - idd (uA), extracted
     - 2232
     - 2166
     - 1903
     - 2308

T_settle on the schematic lies 0.8 % to 2.5 % above the prediction of
equation 14, within the 10 % band of plan section 5.4 at every corner, and
on the extracted generator 1.9 % to 3.1 % above it. The gap on the schematic
is smallest at ff_cold (0.108 ns), where the prediction gave 0.213 ns. The
wiring of the extracted cell slows the feedback paths more than the phases,
which widens the gap to 0.175 ns there. Every row of the generator is met
on the extracted netlists at every corner, and the supply current of the
extracted cell is 1.9 mA to 2.3 mA. The supply current is not budgeted by the plan. The switch gates and
routes that toggle each period (4.3 pF) take about 0.41 mA of it
(C VDD f). The rest charges the gates, drains and wiring of the drivers
themselves, and the flip-flop, which its fanout of 2 makes large (its first
NAND has 164 um of NMOS).

The phases at tt on the schematic are plotted below (two periods after the
first, made by ``finsizer compare`` and copied by ``make doc``).

.. image:: clock_generator_phases.png

6. Use in the benches of the branch
===================================

sampler_sfdr and sampler_ref run the generator's schematic at their corner
and sample in a folder of their own for five periods with d = 1, 0, 1, 0,
read one period of each phase (start, rise, flat part and fall), and drive
the sampling branch with pulse sources that repeat it (second review, case
5). In sampler_sfdr, F2d1 has the amplitude of d and F2d2 that of 1 - d. In
sampler_ref the two alternate. With these clocks the sign-off run of
2026-12-23 gave the rows sfdr 94.8 dB (least of ten samples at tt) and
sfdr_cold_mismatch 73.2 dB (least of ten at ss_cold) on the extracted
branch. The row sfdr_corners of the spec-only sign-off run of 2026-12-23
gave 97.7 dB at tt on the extracted branch with nominal devices.
ota_settle keeps the predicted timing of tt.

7. Layout
=========

``finsizer layout`` draws the cell from the sizing result
(finsizer/layout/clock_generator.py). The NMOS rows sit in a p-tap ladder
at vss and the PMOS rows in an n-well inside an n-tap ladder at vdd. The
drivers B and D of each phase have a row of their own against the right
side, next to the ten output trunks (2 um of met3) and the rails (4 um of
met3). clk and d are labelled on the left edge. The cell is 141.5 um by
180.2 um (25508 um2) and passes signoff drc, lvs (136 devices, 14 ports)
and pex (5085 fF of wiring) in the sign-off run of 2026-12-23 on this
design.

The picture below is drawn by ``make doc`` with
finsizer.layout.picture.layout_picture from build/gds/clock_generator.gds.
It shows every level of the cell hierarchy in the default colours of
KLayout, zoomed to fit the cell.

.. image:: clock_generator_layout.png
