==================
Folded-cascode OTA
==================

1. Design
=========

fc_ota is the fully differential OTA of the first integrator. It is a
recycling folded cascode with PMOS inputs and a current gain of K = 2 in its
crossed mirrors, fed from one 10 uA reference current at iref.

Each input device is split into two equal halves that share the tail M0. The
halves M1A (inp) and M2A (inn) drive the NMOS diodes M3A and M3B. The
mirrors M4P and M4N copy twice that current crosswise into the folding nodes
fp and fn, where the other halves M2B (inn) and M1B (inp) enter directly. The
signal current at each folding node is therefore (K + 1) times that of one
half, from the same tail current as a plain folded cascode. The NMOS
cascodes M5P and M5N take the folding nodes to the outputs, and the PMOS
cascodes M6P and M6N with the sources M7P and M7N complete the output
branches.

The output common mode is set through vcmfb at the NMOS devices MCP and MCN,
which are placed in parallel with the mirror outputs at the folding nodes.
They can steer up to I_t/4 into each side, which is the current that the
unequal slewing of the recycling form takes out of the output common mode
(review finding T4). The SC CMFB sc_cmfb of step 4 drives vcmfb
(doc/sc_cmfb.rst). The runs of step 3 in this datasheet used a
switched-capacitor CMFB of ideal switches with sense and refresh capacitors
of 0.08 pF and 0.02 pF, and ota_settle has closed its loop through the
schematic of sc_cmfb since step 4.

The bias network is drawn in the cell. MB0 is the diode of iref, and MB1,
MB2 and MB4 copy 10 uA each into PMOS diodes. MPB1 with its cascode MPB1C
sets vbp for the tail, MPB2 with MPB2C sets vbs for the sources, and MPB4
sets vbpc for the PMOS cascodes. MPB5 copies 20 uA from vbs into the diode
MB5, which sets vbnc for the NMOS cascodes. The replica branch MPB3 and MCR
gives cmfb_bias, the level of vcmfb at which MCP and MCN carry their nominal
current (plan, section 3.4). The CMFB refers its output to cmfb_bias.

All devices are sky130_fd_pr__nfet_01v8_lvt and
sky130_fd_pr__pfet_01v8_lvt at the finger widths of the device tables
(1.3 um and 4.0 um). The cell holds no ideal element.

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
     - differential input, common mode VCMI = 0.45 V
   * - outp, outn
     - out
     - differential output, common mode 0.70 V
   * - vcmfb
     - in
     - common-mode control from the CMFB, at MCP and MCN
   * - cmfb_bias
     - out
     - level of vcmfb at the nominal current of MCP and MCN, from the
       replica branch
   * - iref
     - inout
     - reference current, 10 uA into the cell
   * - vdd, vss
     - inout
     - supply, 1.5 V at tt, 1.425 V at ss_hot and ss_cold, 1.575 V at
       ff_cold

3. Device sizes
===============

The sizes of the next table are those that ``finsizer size`` writes to the
sizing result and ``finsizer netlist`` fills into xschem/fc_ota.sch. W is
the total width and the finger width is W/nf.

.. list-table::
   :header-rows: 1
   :widths: 22 10 12 10 8 38

   * - devices
     - type
     - W (um)
     - L (um)
     - nf
     - role
   * - M0
     - pfet
     - 504
     - 0.5
     - 126
     - tail
   * - M1A, M1B, M2A, M2B
     - pfet
     - 104
     - 0.5
     - 26
     - input halves
   * - MDUM
     - pfet
     - 16
     - 0.5
     - 4
     - dummies of the input array
   * - M3A, M3B
     - nfet
     - 32
     - 0.35
     - 8
     - mirror diodes
   * - M4N, M4P
     - nfet
     - 64
     - 0.35
     - 16
     - crossed mirror outputs (K = 2)
   * - M5N, M5P
     - nfet
     - 216
     - 0.5
     - 54
     - NMOS cascodes
   * - M6N, M6P
     - pfet
     - 712
     - 1.0
     - 178
     - PMOS cascodes
   * - M7N, M7P
     - pfet
     - 720
     - 1.0
     - 180
     - PMOS sources
   * - MCN, MCP
     - nfet
     - 39
     - 0.5
     - 30
     - common-mode control (vcmfb)
   * - MB0, MB1, MB2, MB4
     - nfet
     - 3.9
     - 1.0
     - 3
     - iref diode and its copies
   * - MPB1
     - pfet
     - 12
     - 0.5
     - 3
     - tail reference
   * - MPB1C, MPB2, MPB2C, MPB3
     - pfet
     - 36
     - 1.0
     - 9
     - tail cascode, source reference and its cascode, replica source
   * - MPB4
     - pfet
     - 2.6
     - 1.0
     - 2
     - PMOS cascode gate diode
   * - MPB5
     - pfet
     - 72
     - 1.0
     - 18
     - leg of the NMOS cascode gate
   * - MB5
     - nfet
     - 1.3
     - 0.5
     - 1
     - NMOS cascode gate diode
   * - MCR
     - nfet
     - 3.9
     - 0.5
     - 3
     - replica of the control devices

4. Sizing
=========

4.1 Candidates
--------------

``finsizer size`` sizes the plain folded cascode and the recycling form at
K = 2 and K = 3 from the gm/ID targets and lengths of the design file
(designs/first_integrator.toml, section ota). Each candidate takes the
largest tail on the 10 uA grid that fits 0.76 of the 1.2 mA supply row after
the six bias legs. The recycling form draws (K + 1) I_t/2 in its branches
(review finding T1) and I_t/4 in the control devices on each side. The
plain form draws I_t plus 2 I_c.

The candidates of the sizing run of ``make layouts`` (2026-12-23) are listed
in the next table with their least predicted margin on loop_sfdr over the
four corners.

.. list-table::
   :header-rows: 1
   :widths: 18 12 14 56

   * - form
     - I_t (uA)
     - budget (uA)
     - result
   * - plain
     - 380
     - 896
     - refused: I_c = 0.961 I_t/2 at tt, below 1.1 (finding O5)
   * - recycling, K = 2
     - 420
     - 890
     - drawn, loop margin -23.8 dB
   * - recycling, K = 3
     - 340
     - 900
     - ranked first, loop margin -21.6 dB

K = 3 ranks first on the predicted loop margin. On the schematic its largest
steps overshoot their final value at T_settle (settled fractions of 1.014
and 1.004 with the control devices at I_t/8 and I_t/4 of each side), and the
loop model refuses a fraction above 1. K = 2 is therefore named in the
design file (drawn_k) and drawn. The sizing result keeps every candidate
under ota_candidates with its predictions and records the rank. A sizing
test refuses K = 3 at I_t = 640 uA on the budget (tests/test_fc_ota.py).

4.2 Headroom
------------

The sizing computes VDS - VDSAT of the output branches at single-ended
outputs of 0.45 V and 0.95 V (+-0.5 V differential) at ss_hot and ss_cold
and refuses a candidate below 80 mV (finding O2). The least margins of the
drawn candidate are listed in the next table.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - device
     - output (V)
     - corner
     - VDS - VDSAT (mV)
     - role
   * - MCN
     - 0.45 and 0.95
     - ss_cold
     - 82
     - control device at the folding node
   * - MCN
     - 0.45 and 0.95
     - ss_hot
     - 88
     - control device at the folding node
   * - M6N
     - 0.95
     - ss_hot
     - 98
     - PMOS cascode
   * - M4N
     - 0.45 and 0.95
     - ss_cold
     - 105
     - mirror output
   * - M7N
     - 0.45 and 0.95
     - ss_cold
     - 106
     - PMOS source

4.3 Predictions
---------------

For each candidate and corner the sizing predicts the following figures
from the tables.

- The least DC gain over +-0.5 V and the gain curve over +-1.0 V, from the
  output conductances of the branch devices at each output.
- GBW and phase margin into 2 pF, with the folding-node, source and mirror
  poles from the capacitances of the tables.
- Slew rate in the slew bench (0.25 pF input and feedback capacitors and
  2 pF of load), supply current and the thermal input noise over 1 kHz to
  200 kHz.
- The settled fraction of the integrating phase at 6.3 ns for seven step
  sizes from starting outputs of -0.85 V, 0 V and +0.85 V. A half-circuit
  model slews with the kick through Ci (plan, section 3.6) and then settles
  linearly through the sized switches of the sampling branch.
- Loop SFDR, SNDR and peak of the first integrator from finsizer.modulator,
  fed with the predicted fractions and gain curve.

5. Figures at every corner
==========================

The figures of the drawn OTA are given at every corner below. The predictions
come from the sizing of ``make layouts``. The schematic figures at tt come
from the run of ``finsizer compare --extracted`` of 2026-12-23
(build/compare/ota.md), which runs ota_dc, ota_ac, ota_slew, ota_noise,
ota_settle and the Bode deck on the schematic at tt only, through
``signoff sim``. The schematic figures at ss_hot, ss_cold and ff_cold come
from ``make compare-corners`` of 2026-12-23 (``finsizer compare
--corners``, build/compare/corners/ota.md), which runs the same benches
except the Bode deck at those corners outside CI and only reports them.
The extracted figures come from ``signoff run signoff/first_integrator.toml``
of 2026-12-23 on the same design, with parasitic capacitances extracted by
Magic. The plots of this datasheet are generated files, drawn by
``finsizer compare --extracted`` and copied by ``make doc``, and the layout
picture is drawn by ``make doc`` from build/gds/fc_ota.gds.

The next table gives each figure at each corner. A figure marked refused
is one that ota_settle refuses to give, because its outputs are still
moving at the end of F2 (section 6.3).

.. list-table::
   :header-rows: 1
   :widths: 34 16 12 12 12 14

   * - figure
     - limit
     - corner
     - predicted
     - schematic
     - extracted
   * - least DC gain over +-0.5 V (dB)
     - at least 60
     - tt
     - 55.54
     - 54.92
     - 54.91
   * -
     -
     - ss_hot
     - 53.29
     - 51.93
     - 51.94
   * -
     -
     - ss_cold
     - 55.74
     - 54.68
     - 54.61
   * -
     -
     - ff_cold
     - 56.30
     - 55.84
     - 55.83
   * - GBW, 2 pF (MHz)
     - at least 150
     - tt
     - 270.4
     - 230.3
     - 203.5
   * -
     -
     - ss_hot
     - 239.4
     - 201.9
     - 177.2
   * -
     -
     - ss_cold
     - 315.4
     - 247.4
     - 216.7
   * -
     -
     - ff_cold
     - 327.6
     - 279.9
     - 249.4
   * - phase margin, 2 pF (deg)
     - at least 60
     - tt
     - 70.0
     - 69.7
     - 66.7
   * -
     -
     - ss_hot
     - 70.2
     - 69.5
     - 66.4
   * -
     -
     - ss_cold
     - 68.1
     - 70.0
     - 67.0
   * -
     -
     - ff_cold
     - 68.5
     - 69.3
     - 66.2
   * - slew rate, 2 pF (V/us)
     - at least 100
     - tt
     - 280.2
     - 151.7
     - 139.3
   * -
     -
     - ss_hot
     - 265.9
     - 128.2
     - 126.4
   * -
     -
     - ss_cold
     - 258.1
     - 144.6
     - 132.1
   * -
     -
     - ff_cold
     - 300.1
     - 154.3
     - 140.9
   * - supply current (mA)
     - at most 1.2
     - tt
     - 0.940
     - 1.039
     - 1.041
   * -
     -
     - ss_hot
     - 0.909
     - 0.995
     - 0.989
   * -
     -
     - ss_cold
     - 0.873
     - 0.935
     - 0.927
   * -
     -
     - ff_cold
     - 0.980
     - 1.099
     - 1.109
   * - input noise, 1 kHz to 200 kHz (uVrms)
     - at most 10 (stretch)
     - tt
     - 3.48
     - 7.76
     - 7.77
   * -
     -
     - ss_hot
     - 4.01
     - 8.57
     - 8.57
   * -
     -
     - ss_cold
     - 2.76
     - 6.68
     - 6.69
   * -
     -
     - ff_cold
     - 2.78
     - 6.62
     - 6.63
   * - largest unsettled part of the 0.75 V step
     -
     - tt
     - 0.167
     - refused
     - refused
   * -
     -
     - ss_hot
     - 0.264
     - refused
     - refused
   * -
     -
     - ss_cold
     - 0.237
     - refused
     - refused
   * -
     -
     - ff_cold
     - 0.079
     - refused
     - refused
   * - loop SFDR (dB)
     - at least 70
     - tt
     - 51.6
     - refused
     - refused
   * -
     -
     - ss_hot
     - 46.2
     - refused
     - refused
   * -
     -
     - ss_cold
     - 49.7
     - refused
     - refused
   * -
     -
     - ff_cold
     - 56.3
     - refused
     - refused

Note that ngspice took one point of the ota_dc sweeps at ff_cold from its
transient fallback, a point that no figure reads (section 5.1). The noise of
the row is integrated over 1 kHz to 200 kHz. The prediction counts thermal
noise only, while the benches include the flicker noise of the kit models.

The Bode plot of the schematic at tt (benches/ota_bode.sp through
``finsizer compare``) is shown below with the predicted GBW.

.. image:: fc_ota_bode.png
   :width: 90%

5.1 Operating points of ota_dc
------------------------------

ota_dc reads the gain from two DC sweeps of the servo target, from 0 V to
+1.05 V and from 0 V to -1.05 V in 50 mV steps. The sign-off runs ngspice
with ngbehavior=hsa. In a deck of two diodes and a resistor, a sweep of a
source that is not connected to them took 6 iterations at each point with
hsa, and 2 at each point after the first without it, so in that mode a sweep
point gains little from the point before. Newton iteration alone does not
converge at most points of ota_dc, and ngspice reaches them through gmin
stepping.

The next table gives, for the extracted OTA, the operating points at which
Newton iteration alone did not converge, out of the 44 sweep points and the
operating point at 0 V, and those that ngspice took from its transient
fallback. The runs before the change are ``signoff sim
signoff/first_integrator.toml ota_dc --samples 0`` of 2026-12-23 at each
corner with the default iteration limit of a sweep point (itl2 = 50). The
runs after it are the same command on the same design with itl2 = 200, the
setting of the bench. Every printed figure of the two sets of runs is the
same to the last digit. The time is that of ngspice alone, on a loaded
machine.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - corner
     - gmin stepping, itl2 = 50
     - transient fallback, itl2 = 50
     - gmin stepping, itl2 = 200
     - transient fallback, itl2 = 200
   * - tt
     - 45
     - 0
     - 45
     - 0
   * - ss_hot
     - 45
     - 0
     - 45
     - 0
   * - ss_cold
     - 42
     - 0
     - 42
     - 0
   * - ff_cold
     - 44
     - 1
     - 44
     - 0

Gmin stepping ends in a DC solution of the circuit with gmin removed, so
every point that a figure reads is an operating point of the OTA and its
bench. Each run took 101 s to 195 s of ngspice time.

Two parts of the circuit keep Newton iteration alone from converging. The
first is the cascode bias of the cell, in which the gate of MPB1 is taken
from the drain of its cascode MPB1C at vbp, and MPB1 runs at about 0.2 V of
source-drain voltage (MPB2 and MPB2C at vbs are built alike). On the
schematic at ff_cold, MPB1 and MPB1C alone with a 10 uA sink and a fixed
vbpc converged directly for vbpc up to 0.60 V and needed gmin stepping from
0.65 V to 0.76 V, the level of vbpc in the cell. The bias network alone
converged directly without MB4, which leaves vbpc undriven. The second part
is the pair of ideal loops of the bench, the servo and Bcm. With a .nodeset
at the eight bias nodes (vbp, tail_ref, vbs, src_ref, vbpc, vbnc, cmfb_bias
and iref), the OTA with fixed inputs and a fixed vcmfb converged directly at
all points, and closing either loop brought gmin stepping back at most
points. The tolerances are not the cause, because the default tolerances of
ngspice and an iteration limit (itl1) of 2000 still needed gmin stepping at
all points of the rising sweep of the schematic at ff_cold.

With itl2 = 50, the rising point at +1.00 V of the extracted run at ff_cold
failed dynamic gmin stepping, true gmin stepping and source stepping, and
ngspice took it from its transient fallback. That point is not a DC solution. Cservo
(159 kF, with a time constant of 1.6e8 s with Rservo) holds the servo node
over the short transient, and the point has a differential output of 1.347 V
for the target of 1.00 V, a differential input of 2.405 V and a supply
current of 1.319 mA, against 1.109 mA at 0 V. No figure reads it, because
the gain at +1.0 V is taken from the points at +0.95 V and +1.05 V. A copy
of the deck that swept from +0.90 V to +1.05 V converged at +1.00 V through
gmin stepping (0.999997 V of output for 3.099 mV of input), and its gain at
+1.0 V is 32.49 dB, as in the sign-off run. These runs were copies of the
sign-off deck on the extracted netlist at ff_cold, run with ngspice 45 on
2026-12-23.

The bench holds no .nodeset. Copies of the deck with a .nodeset at 17 nodes
(the eight bias nodes, tail, ma, mb, fn, fp, sn, sp, vcmfb and the servo
node), taken from the operating point of the same corner, converged directly
at all points of the four corners in 12 s to 20 s, and the figures stayed
within 0.0001 dB of the runs of the table above. Values from another corner
made convergence worse, because with those of tt the rising sweep of the
schematic needed gmin stepping at all points at ff_cold and ss_cold and fell
back to the transient at one point of each. Values taken at run time would
need alterparam and reset, and reset stops ngspice with a fatal error on the
model files of the kit.

In the sign-off run of 2026-12-23, the operating points of ota_ac, ota_noise
and ota_slew needed gmin stepping at each corner as well, and ota_ac and
ota_noise at ff_cold converged through true gmin stepping after dynamic gmin
stepping had failed. None of them came from the transient fallback.

6. Integrating phase in the loop
================================

6.1 Bench
---------

ota_settle (benches/ota_settle.py and benches/ota_settle.sp) runs the OTA
with the drawn sampling branch, Ci = 4 pF, 0.4 pF at each summing node,
0.6 pF at each output and the schematic of sc_cmfb. The clocks have the
timing of the sizing at tt. Each point starts the outputs at -0.85 V, 0 V or
+0.85 V differential, samples the bottom-plate step in F1 and reads the
output T_settle = 6.3 ns after F2 has risen and again at the end of a 60 ns
F2. The settled fraction is the step at T_settle divided by the step at the
end of F2. A run in which any output still moves by more than 1e-5 of its
step over the last 10 ns of F2 is refused, because the final value is then
not known well enough to divide by. The bench also runs the gain curve of
ota_dc at eleven outputs from -1.0 V to +1.0 V, and feeds both tables to
``python -m finsizer.modulator``, whose loop_sfdr_db the row loop_sfdr
judges. The common-mode excursion of each step is printed (finding T4).

The transient of the short form uses steps of at most 80 ps, because the
extracted OTA holds a device for each finger. Steps of 20 ps had kept the
fractions of a stand-in OTA within 2 ppm of a 10 ps run. The deck of the schematic run at
tt of ``finsizer compare`` (2026-12-23) was run again with steps of at most
20 ps. The 42 settled fractions moved by at most 200 ppm (0.91260 at 80 ps
and 0.91280 at 20 ps for the -0.75 V step from +0.85 V). Fed to the
modulator with the gain curve of ota_dc, the fractions of the two runs,
read without the final-value check, gave a loop SFDR of 40.589 dB and
40.575 dB.

On the extracted OTA each corner of ota_settle took about 1010 s in the
sign-off run of 2026-12-23.

The bench has two forms. The sign-off runs the short form
(signoff/first_integrator.toml, [vars] form = "short") with steps of at most
80 ps, and ``make full-forms`` runs the full form with steps of at most
20 ps outside CI. In both forms each starting output runs in its own
ngspice process. In ``signoff sim`` runs of both forms on the extracted OTA
at tt (2026-12-23), the 42 points of the short form read their settled
fractions within 2.1e-4 of the full form, 9e-5 on average, in a third of the
time. tests/test_forms.py holds the short form of the CI sign-off run
against the recorded figures of the full form at tt, within 3e-4 on the
settled fraction of every point as read before the checks of the bench.

6.2 Settled fraction and gain curve
-----------------------------------

ota_settle refuses its run at every corner, because some outputs still move
by more than 1e-5 of their step over the last 10 ns of F2. It does so on the
extracted OTA in the sign-off run of 2026-12-23, and on the schematic at tt
in the run of ``finsizer compare --extracted`` and at ss_hot, ss_cold and
ff_cold in ``make compare-corners`` of the same day. The next table gives,
for the extracted OTA in the sign-off run of 2026-12-23, the points that
break the check, the largest drift, and the figures read from the same logs
without the check.
These figures are not held by any row.

.. list-table::
   :header-rows: 1
   :widths: 14 18 22 16 16 14

   * - corner
     - points over 1e-5
     - largest drift (of the step)
     - settled fractions
     - largest unsettled part
     - common-mode excursion
   * - tt
     - 14 of 42
     - 1.37e-3 (-0.75 V from -0.85 V)
     - 0.668 to 0.995
     - 0.332
     - 144 mV
   * - ss_hot
     - 22 of 42
     - 1.93e-3 (-0.60 V from -0.85 V)
     - 0.599 to 0.930
     - 0.401
     - 142 mV
   * - ss_cold
     - 16 of 42
     - 1.97e-3 (-0.60 V from -0.85 V)
     - 0.668 to 0.986
     - 0.332
     - 169 mV
   * - ff_cold
     - 13 of 42
     - 1.62e-4 (-0.75 V from -0.85 V)
     - 0.777 to 1.034
     - 0.223
     - 145 mV

On the schematic at tt the run of ``finsizer compare`` breaks the check at
10 of 42 points (at most 1.34e-3), and the largest unsettled part read
without the check is 0.315.

The plot of the settled fractions below shows the prediction only, because
ota_settle wrote no table of the schematic.

.. image:: fc_ota_settled.png
   :width: 90%

The gain curves of ota_dc on the schematic are plotted below against the
prediction. ``finsizer compare --extracted`` now draws tt only, and
``make compare-corners`` draws ss_hot, ss_cold and ff_cold in
build/compare/corners/fc_ota_gain.png. The picture below was committed with
commit dedea50 of 2026-12-23, when ``finsizer compare`` still ran every
corner, and shows all four.

.. image:: fc_ota_gain.png
   :width: 90%

On the extracted OTA at tt (ota_dc in the sign-off run) the gain falls from
56.8 dB at zero to 56.6 dB at +-0.2 V, 55.8 dB at +-0.4 V, 53.3 dB at
+-0.6 V, 43.5 dB at +-0.8 V and 26.9 dB at +-1.0 V, the same at both signs.

6.3 Loop SFDR
-------------

Because ota_settle refuses its run, the row loop_sfdr has no figure at any
corner, and it stays open in signoff/pending.

An earlier setting of the bench held F2 for 12 ns and refused a run only
where an output still moved by more than 1 % of its step over the last
4 ns. That setting eased the final-value check and has been withdrawn. With
it, the sign-off run of 2026-12-23 on the same extracted OTA gave an SFDR of
42.9 dB at tt, set by the third harmonic (HD2 65.6 dB, HD3 42.9 dB, HD4
76.0 dB, HD5 47.5 dB), an SNDR of 42.6 dB and a peak of 0.806 V, and no
figure at the other corners. At ss_hot and ss_cold it refused the steps
that end beyond 1.3 V differential, and at ff_cold the modulator refused
fractions above 1 (1.034 at a start of 0 V and steps of +-0.6 V), because
the outputs overshoot their final value at T_settle.

Read without the final-value check, the schematic fractions of the 60 ns
runs give 40.6 dB at tt (section 6.1). In a run of ``finsizer compare`` of
2026-12-23 recorded with commit 5fd7190, when compare still ran every
corner, the modulator refused the schematic fractions at ss_hot and
ss_cold, because the output tone lay 1.7 dB below the input tone, outside
its 1 dB window.

With sc_cmfb in place of the CMFB of ideal switches (step 4), the sign-off
run of 2026-12-23 on the extracted OTA still refuses ota_settle at every
corner: 10, 20, 14 and 12 of the 42 points (tt, ss_hot, ss_cold, ff_cold)
move by more than 1e-5 of their step over the last 10 ns of F2, at most
1.86e-3 at ss_hot. Read from those logs without the check, the largest
unsettled part is 0.331, 0.406, 0.332 and 0.217, the common-mode excursion
138 mV, 136 mV, 158 mV and 137 mV, and the loop SFDR at tt 41.7 dB (third
harmonic). At ss_hot and ss_cold the modulator refuses the fractions
(output tone 2.3 dB below the input tone) and at ff_cold a fraction of
1.0023.

The plot of the loop spectrum below shows the modulator on the predicted
curves only, for the same reason.

.. image:: fc_ota_loop.png
   :width: 90%

6.4 Kick range of F2
--------------------

F2 (N and P 92/0.35 um) is sized at VCMI only. In the kick the summing node
leaves VCMI. The next table gives the on-resistance of F2 at ss_cold from
equation 10 of "A Multi-Mode Sigma-Delta ADC for GSM/WCDMA/WLAN
Applications" (section 4.1) on the device tables (review finding T2).

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - summing node (V)
     - on-resistance at ss_cold (ohm)
   * - 0.45
     - 37
   * - 0.65
     - 165
   * - 0.70
     - no channel
   * - 0.75
     - 1100

F2 is not re-sized over this range in this step. ota_settle runs the drawn
F2, so its loss is contained in what that bench measures. The item stays
open in signoff/pending.

7. Agreement of the sizing with ngspice
=======================================

``finsizer compare --extracted`` holds the predictions of the sizing at tt
against the schematic within the bands of the next table
(build/compare/ota.md). ``make compare-corners`` reports the other corners
outside CI (build/compare/corners/ota.md). The figures are those of the run
of ``finsizer compare --extracted`` of 2026-12-23.

.. list-table::
   :header-rows: 1
   :widths: 22 14 14 14 14 22

   * - figure
     - predicted
     - schematic
     - error
     - band
     - verdict
   * - least DC gain (dB)
     - 55.54
     - 54.92
     - +0.62 dB
     - 3 dB
     - within
   * - GBW (MHz)
     - 270.4
     - 230.3
     - +17.4 %
     - 20 %
     - within
   * - phase margin (deg)
     - 70.0
     - 69.7
     - +0.3 deg
     - 7 deg
     - within
   * - slew rate (V/us)
     - 280.2
     - 151.7
     - +84.7 %
     - 20 %
     - outside
   * - supply current (mA)
     - 0.940
     - 1.039
     - -9.6 %
     - 10 %
     - within
   * - largest unsettled part
     - 0.167
     - refused
     -
     - 30 %
     - no value
   * - loop SFDR (dB)
     - 51.6
     - refused
     -
     - 5 dB
     - no value

The slew rate outside its band and the two figures without a value are
listed misses of tests/test_compare.py and stay in the suite.

The slew prediction takes the pair as fully steered, so that the two
outputs slew 2.13 pF with K I_t/2 plus the control current (596 uA at tt).
To find where the bench departs from this, the tt deck of ota_slew of the
compare run was run again on its own with the rate measured in four
windows of the rising step. The next table gives the result.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - window of the 1 V step
     - rate (V/us)
     - differential input (V)
   * - 10 % to 30 %
     - 197.6
     - 0.183 at 30 %
   * - 20 % to 40 %
     - 193.6
     -
   * - 40 % to 60 %
     - 148.1
     - 0.107 at 60 %
   * - 60 % to 80 %
     - 127.2
     -

The differential input is about half of the 0.35 V that the 0.25 pF
capacitors alone would leave at 30 % of the step. The likely cause is the
gate capacitance of the input pair, which lowers the feedback factor, but
no run has separated it. A square-law estimate with 2 ID/gm = 0.18 V
(gm/ID = 11) puts the input that steers the whole tail at about 0.26 V.
ota_slew therefore measures a pair that is only partly steered, and its
20 % to 80 % figure includes linear settling, which the prediction does not
model. Whether the same limit sets the settled fractions of the
integrating phase has not been run.

The settled fraction and the loop SFDR are predicted by a half-circuit
model with one slewing current and one time constant, which settles
completely. Read without the final-value check, the schematic leaves 0.315
of the largest step unsettled at tt, about twice the predicted 0.167, and
gives a loop SFDR of 40.6 dB against 51.6 dB predicted. The slow tail that
breaks the final-value check is not in the model. The cause of these
differences is not separated from the slewing of the pair above.

8. Attempts on the open rows
============================

The rows dc_gain and loop_sfdr are not met. The attempts recorded here were
made on exploration decks with the earlier tables of W = 5 um and one finger
and a PMOS common-mode control, before the finger-width tables and the NMOS
control devices. Each figure is the least gain over +-0.5 V from ota_dc.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - change
     - ss_hot gain (dB)
     - phase margin at tt
   * - start, K = 2, mirror L = 0.5 um
     - 62.6 at tt
     - 54.4 deg
   * - attempt 1: mirror L = 0.35 um
     - 59.4
     - 63.7 deg
   * - attempt 1, resized for phase margin
     - 58.0
     - 70 deg
   * - attempt 2: sources at L = 2.0 um
     - 59.5
     -
   * - attempt 2, resized
     - 59.1
     - 65.6 to 67.6 deg
   * - attempt 3: inputs at L = 0.75 um
     - 59.0
     -
   * - attempt 3: NMOS cascodes at L = 0.75 um
     - 58.2
     -

Attempt 1 raised the phase margin from 54.4 to 63.7 degrees. Attempts 2 and
3 raised the gain at ss_hot by at most 0.1 dB against the design each
started from, and the attempts left ss_hot between 58.0 dB and 59.5 dB.
The design of this step differs from
those decks in its NMOS control devices, its finger-width tables and its
tail, which was lowered for the supply row. The NMOS control devices were
taken for finding T4, because the PMOS control let the output common mode
move by 0.1 V to 0.54 V in ota_settle, against 75 mV to 177 mV with the
NMOS devices. This design reaches 53.3 dB predicted and 51.9 dB extracted
at ss_hot, the least of the four corners. The gain is lower still at fast
devices, 85 C and 1.425 V (section 10).

For loop_sfdr the share of the control devices and K were varied. K = 3 at
shares of 0.5 and 1.0 overshot to fractions of 1.014 and 1.004, and K = 2 at
a share of 0.5 to 1.008. A run with a 460 uA tail exceeded the supply row at
ff_cold (1.251 mA extracted), so the tail was lowered to 0.76 of the budget.

The following levers of the plan have not been built: gain-boosted
cascodes (for dc_gain), and a class-AB input stage or a different split of
the current between input and output branches (for loop_sfdr).

To bound what gain boosting can give, the ota_dc deck at ss_hot (schematic)
of a run of ``finsizer compare`` of 2026-12-23, made when compare still ran
every corner, was run again on its own with the gates of the cascodes
driven by ideal boosters. Each booster drives the gate of M5N and M5P (or
M6N and M6P) with its bias less A times the departure of the cascode source
from its operating point (0.240 V at the folding nodes fn and fp, and
1.173 V at sn and sp, the drains of M7N and M7P). These are behavioural
sources in a copy of the deck, not a circuit. The next table gives the gain
at ss_hot.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - boosters
     - least gain over +-0.5 V (dB)
     - gain at +-0.6 V (dB)
     - gain at +-0.8 V (dB)
   * - none (the drawn OTA)
     - 51.9
     - 48.2
     - 34.4
   * - NMOS cascodes, A = 30
     - 56.6
     - -2.3 and 52.2
     - -1.5 and -14.4
   * - PMOS cascodes, A = 30
     - 59.2
     - 56.4
     - 39.4
   * - both, A = 10
     - 71.0
     - 66.6
     - 47.7
   * - both, A = 30
     - 79.8
     - 60.0 and 27.6
     - 13.8 and 14.4

Boosters of gain 10 on both cascodes would meet the 60 dB of dc_gain at
ss_hot with 11 dB to spare and raise the gain at every output up to
+-1.0 V. With A = 30 the ideal boosters keep forcing the cascode sources
beyond +-0.5 V and the gain there collapses, which a real booster, whose
output range is limited, would not show in the same way. A booster for the
folding nodes (0.24 V) needs a PMOS input, and one for sn and sp (1.17 V)
an NMOS input. The boosters, their references and their effect on settling
(the pole and zero of the booster loop) are the next attempt on dc_gain.

9. Layout
=========

``finsizer layout`` draws each device with the generators of the kit in
Magic (finsizer/layout/devices.tcl) and places and wires them with the
KLayout Python module. The rows are, from the bottom, the NMOS bias, the
NMOS cascodes, the mirror row (M4P, M3A, M3B, M4N), the input pair as a common-centroid array with
dummies and its n-well on the tail, the tail with MPB1, the PMOS sources,
the PMOS cascodes and the PMOS bias. The cell measures 153.74 um by
149.18 um, and the centroids of the two input devices coincide
(finsizer/layout/placement.py checks the placement). The layout passes DRC,
LVS and extraction in the sign-off run of 2026-12-23.

.. image:: fc_ota_layout.png
   :width: 70%

10. Open items
==============

The following items of this block stay in signoff/pending.

- dc_gain: 51.9 dB at ss_hot on the extracted OTA against 60 dB, the least
  of the four corners. The gain is lower at ff devices, 85 C and 1.425 V,
  a crossing of "finsizer architecture" (section 4) that the sign-off does
  not run. The ota_dc deck that ``signoff sim signoff/first_integrator.toml
  ota_dc --corner ff_cold --at vdd=1.425`` wrote on 2026-12-24, run again
  with its temperature set to 85 C, gave 49.7 dB at +-0.5 V on the
  extracted OTA.
- loop_sfdr: no figure at any corner, because ota_settle refuses its runs
  (section 6.3).
- The kick range of F2 (section 6.4).
