=====================================
Design review of the first integrator
=====================================

The first integrator of finsizer is the first stage of a feed-forward
second-order single-bit sigma-delta modulator, clocked at 64 MHz from 1.5 V,
with Cs = 2 pF and Ci = 4 pF on each side and DAC references refp = 1.25 V and
refn = 0.25 V. It is built in the five steps of the plan ("finsizer
architecture", section 11). Step 1 contains the device tables, equations 10,
11, 13 and 14 of the multi-mode sigma-delta paper ("A Multi-Mode Sigma-Delta
ADC for GSM/WCDMA/WLAN Applications", sections 4.1 and 4.4), and the
transmission-gate cells tgate_in and tgate_ref through layout and sign-off.
The sampling branch follows in step 2, the OTA in step 3, the CMFB and the
clock generator in step 4, and the whole integrator in step 5.


1. Findings of the design review
================================

The findings of the design review of the first-integrator plan are listed in
the next table with their fixes, the test or run that covers each fix, and
the build step in which that test or run is added. Severity is that of the
design review.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 25 7

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - step
   * - R1
     - A gate whose bulk is tied to one of its terminals forward-biases a well
       junction when the other terminal swings past it (bottom plate between
       the input and refp or refn).
     - blocker
     - No bulk is tied to a signal or reference terminal. The gates are bulk
       switched, with the PMOS in its n-well and the NMOS in an isolated
       p-well in deep n-well, and each junction stays reverse-biased in both
       phases.
     - xschem/tgate_in.sch and xschem/tgate_ref.sch with bulk switches and
       the NMOS in an isolated p-well, tests/test_netlist.py (no bulk tied to
       a or b), and LVS of tgate_in and tgate_ref in ``signoff run``. The
       junctions are checked on the schematic only. The real-reference bench
       sampler_ref (refp = 1.25 V, refn = 0.25 V, d alternating) runs at
       every corner on the schematic in ``finsizer compare --extracted`` of
       ``make test``, which fails when a well junction conducts 1 uA or more
       forward (doc/sampling_branch.rst, section 8, gives the figures of the
       run of 22 December 2026). On the extracted branch sampler_ref runs in
       ``signoff run`` for the row ref_charge_linearity and prints the well
       voltages, but no row or check reads them, and the junctions of the
       extracted branch stay open.
     - 1, bench in 2
   * - O2
     - At 1.425 V and an output of 1.0 V the PMOS source and cascode have
       only 12 mV over VDSAT, and the least gain falls about 10 dB below
       the gain at mid-swing.
     - major
     - Each device keeps at least 80 mV over VDSAT at the swing ends, which
       sets the PMOS VDSAT near 0.13 V.
     - ota_dc at all five output points at ss_hot and ss_cold, and a sizing
       check of VSD - VDSAT >= 80 mV at +-0.5 V. The check refuses a
       candidate with the device and corner (tests/test_fc_ota.py, a case
       just inside and just past 80 mV, and both orders of the corners), and
       the drawn OTA keeps at least 82 mV (MCN at ss_cold). ota_dc runs on
       the extracted OTA at every corner in ``signoff run``
       (doc/fc_ota.rst, sections 4.2 and 5).
     - 3
   * - O3
     - A DC servo with a 1 Hz corner still closes the loop at 10 Hz, and
       ota_dc would read about 20 dB for any OTA.
     - major
     - Gain is read as v(outp,outn)/v(inp,inn) at the OTA pins, with the
       servo corner at 1 uHz or below.
     - A test of ota_dc on an ideal stand-in OTA of 60.0 dB and 80.0 dB,
       read within 0.1 dB at all five points (tests/test_ota_benches.py).
     - 3
   * - O4
     - A VSB grid that ends at 0.6 V does not reach the VSB of 0.5 V to
       1.0 V (NMOS) or 1.075 V (PMOS) that the plain gate sees, and
       equation 10 has no data over most of the signal range.
     - major
     - VSB is swept from 0 to 1.4 V in 0.2 V steps.
     - tests/test_lookup.py (lookups at VSB = 1.0 V and 1.33 V for both
       devices at ss_cold and ff_cold), and the on-resistance agreement of
       ``finsizer compare`` (equation 10 against an ngspice DC sweep of each
       gate at every corner, reported in doc/tgate.rst).
     - 1
   * - O5
     - With I_c = I_t/2 there is no margin for the tail output conductance or
       for mismatch, and the folding node leaves its bias during a DAC step.
     - major
     - I_c = 1.2 I_t/2 = 240 uA, 960 uA in all.
     - The sizing prints I_c/(I_t/2) >= 1.1 from operating points at the
       four corners and in the ten samples, and ota_slew recovers within
       T_settle. In step 3 the sizing checks the ratio of the plain form at
       the four corners from the tables (tests/test_fc_ota.py) and refuses
       the plain candidate at 0.961 at tt. The ten samples are not run by the
       sizing. The drawn recycling form is held by finding T1 instead.
     - 3
   * - L1
     - The first gates used L = 0.15 um, which the tables do not hold.
       Predicting them from the L = 0.35 um table misses the on-resistance
       by 21 % to 46 %.
     - blocker
     - Every switch device is drawn at a length of the table grid, at least
       0.35 um, and the feasibility runs were repeated at 0.35 um.
     - ``finsizer size`` sizes the gates from the tables alone
       (tests/test_sizing.py), and the on-resistance agreement of
       ``finsizer compare`` holds within 15 % at every point and corner.
     - 1
   * - L2
     - A broken run printed 4.7 dB of SFDR at fs, -40 C with a fundamental of
       0.024 V. A broken run with a low SFDR would let the planted fault pass
       for caught.
     - major
     - The FFT post script fails a run unless 64 samples follow the lead-in,
       none is NaN, and the fundamental lies within 1 dB of Cs times the tone
       amplitude.
     - tests/test_sampler_fft.py (a truncated sequence, a NaN, a fundamental
       just outside 1 dB in both senses and a garbled line fail), and the
       planted fault tests/faults/inverted_mobility_ratio.patch in
       ``signoff run``, whose entry names spec:sfdr_corners, which the
       faulted branch fails at ss_cold. The runs of the earlier entry
       (spec:sfdr_cold_mismatch) failed with every fundamental checked.
       spec:sfdr runs only at tt, where the faulted sizing still passes
       (doc/sampling_branch.rst, section 7).
     - 2
   * - L3
     - Mismatch ran only at tt. At ss_cold a few mV of VTH mismatch moves the
       gate time constant by about 8 % between the sides and undoes the
       even-order cancellation.
     - major
     - The row sfdr_cold_mismatch runs ten fixed-seed samples at ss_cold, and
       a single side is sized to meet the settling target there.
     - sfdr_cold_mismatch on the extracted branch, ten samples at ss_cold, in
       each ``signoff run``.
     - 2
   * - L4
     - Cutting the non-overlap from 0.4 ns to 0.2 ns raises T/tau at ss_cold
       only from 3.1 to 3.2, against 8.1 for 70 dB.
     - minor
     - Timing is not used as a lever. Equation 10 sizes for the highest
       on-resistance at ss_cold that settles a 1 V bottom-plate step to
       -70 dB in the tracking phase (about 340 ohm with 2 pF).
     - The on-resistance agreement at ss_cold. The SFDR at ss_cold comes with
       the sampling branch.
     - 1, SFDR in 2
   * - B1
     - A plain folded cascode at I_t = 400 uA slews for 2.5 ns and leaves
       10 mV to 18 mV of the largest integrator step unsettled at ss_hot.
     - blocker
     - The integrating phase is budgeted. The OTA sizing evaluates the
       recycling folded cascode beside the plain form and keeps the one that
       settles the largest step to -70 dB at ss_hot within 1.2 mA.
     - The predicted settling residual of the OTA sizing against an ngspice
       integrating-phase bench at ss_hot (OTA part), and the settling row of
       the integrator on the extracted netlist. In step 3 the predicted
       settled fractions are set against ota_settle on the schematic at tt
       by ``finsizer compare --extracted`` in ``make test``. At ss_hot,
       ss_cold and ff_cold the schematic runs only in
       ``make compare-corners``, outside CI, which reports them. The
       sign-off runs ota_settle on the extracted OTA at every corner for the
       row loop_sfdr (doc/fc_ota.rst, sections 6 and 7). ota_settle refuses
       its runs on both netlists at every corner, and the row is not met.
     - 3 and 5
   * - B2
     - Only falling edges are delayed, and with t_nol = 0.4 ns counted from
       F1 the delayed F1d is still falling when F2d rises, which shorts the
       input to a reference through the bottom plate.
     - major
     - t_nol is counted from the fall of F1 to the rise of F2 and covers the
       delay, the falling edge and a gap of at least 0.1 ns at each corner.
       The OTA is sized with the T_settle of ss_cold.
     - tests/test_equations.py (t_nol counted from the fall of F1 to the rise
       of F2, covering delay, fall and gap). In step 4 the rows clock_gap and
       clock_settle on the extracted clock generator at every corner (section
       4).
     - 1 and 4
   * - B3
     - At ss_cold the plain gate rises from 295 ohm at 0.5 V to 1191 ohm at
       0.625 V, and the tracking error is about -38 dB. Width alone would
       need about 50 times the area.
     - major
     - The gates are bulk switched with the NMOS in an isolated p-well, sized
       from sweeps at ss_cold and at sf, -40 C. A clock booster of at most
       1.8 V is the next lever.
     - The cell structure of R1 in step 1. The rows sfdr_corners
       (sampler_sfdr on the extracted branch with nominal devices at every
       corner, ss_cold included) and sfdr_cold_mismatch in ``signoff run``.
       The gate-width attempt of doc/sampling_branch.rst, section 6, met the
       row without the clock booster. The sf, -40 C crossing comes with the crossing study.
     - 1, SFDR in 2
   * - B4
     - A slew budget that used 2 pF gave 114 V/us and a measured slope of
       about 107 V/us, too close to the row.
     - minor
     - ota_slew uses 0.25 pF input and feedback capacitors, and the budget
       counts wiring and the feedback network (154 V/us for the plain form).
     - ota_slew on the extracted netlist at ss_hot, and the slew-rate band of
       the agreement table. ota_slew runs on the extracted OTA at every
       corner in ``signoff run`` (126.4 V/us at ss_hot against 100 V/us).
       The slew rate is outside the band of the agreement table
       (doc/fc_ota.rst, section 7).
     - 3


2. Cases of the second review
=============================

Five cases were raised in a second review by reading. Each was checked with
the shortest run that could show it. The cases that held are entered here.

2.1 Behavioural model
---------------------

The loop runs are made with ``finsizer.modulator``, a NumPy model of the
modulator as it will be built. The quantizer compares vin + 2 I1 + I2 with
zero, and the bit d = 1 sets the DAC to +(refp - refn) differential. Each
clock moves the first integrator by (Cs/Ci)(vin - DAC). Both integrators
delay by one clock (I2 takes the value of I1 before its update). With
Cs/Ci = 0.5 the noise transfer function is
(1 - z^-1)^2 / (1 - z^-1 + 0.5 z^-2). An option makes the DAC use d[n-1]
instead of d[n].

With vin = 0.1 V and both integrators at zero, the model gives the bits
1, 0, 0, 1 and the first-integrator outputs 0, -0.45, +0.10 and +0.65 V, which
agrees with a hand calculation (tests/test_modulator.py).

2.2 Decisions
-------------

The cases that held are listed in the next table with their decisions.

.. list-table::
   :header-rows: 1
   :widths: 5 35 15 45

   * - case
     - failing case
     - decision
     - run
   * - 1
     - The first integrator swings beyond the planned OTA output range.
     - still open
     - behavioural model, 65536 clocks
   * - 2
     - An OTA that meets only its rows does not settle the integrator.
     - already handled (B1)
     - hand calculation
   * - 3
     - sampler_sfdr with both references at VCM passes gates that conduct
       through their wells.
     - not built yet (step 2)
     - ngspice operating point of one off device with its well on the input
   * - 4
     - The phase of clk against F1 and F2 is not defined, and a DAC that uses
       d[n-1] makes the loop unstable.
     - not built yet (step 4)
     - roots of the characteristic equation and the behavioural model
   * - 5
     - Distortion is not measured with the clock generator that ships, and
       no check holds that F1d falls after F1.
     - not built yet (steps 2, 4 and 5)
     - hand calculation

2.3 Case 1, swing of the first integrator
-----------------------------------------

The OTA is planned and measured for a differential output of -0.5 V to
+0.5 V (0.5 V to 1.0 V on each side). The peak swing of the first integrator
was taken from the behavioural model over 65536 clocks with a 1 MHz tone at
64 MHz. The next table gives the results.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - references, Cs/Ci, input
     - peak I1
     - peak I2
     - clocks beyond +-0.5 V
     - SQNR
   * - 1.25/0.25 V, 0.5, tone of 0.5 V peak
     - 0.854 V
     - 1.09 V
     - 15.0 %
     - 69.6 dB
   * - 1.25/0.25 V, 0.5, DC of 0.1 V
     - 0.750 V
     - 0.70 V
     - 17.5 %
     -
   * - 1.0/0.5 V, 0.5, tone of 0.5 V peak
     - 1.250 V
     - 4.51 V
     - 11.4 %
     - 49.5 dB
   * - 1.0/0.5 V, 0.5, tone of 0.25 V peak
     - 0.427 V
     - 0.54 V
     - 0 %
     - 69.6 dB

The SQNR is taken from a separate run with a tone at 0.294 MHz (bin 301 of
65536), a Hann window and an oversampling ratio of 64. The peak swing of
that run is 0.90 V with the planned references.

With the planned references the first integrator reaches 0.854 V, or about
0.32 V to 1.18 V on each side. At VDD = 1.425 V the upper end leaves 0.25 V
for the PMOS source and cascode, which need about 0.42 V with the margin of
finding O2, and the lower end lies below the 0.35 V that the NMOS cascode and
sink need. The case holds.

The suggested references of 1.0 V and 0.5 V make the 0.5 V tone a full-scale
input. The loop then overloads, with 1.25 V at the first integrator, 4.5 V at
the second and 20 dB less SQNR. With the tone halved to 0.25 V the loop is an
exact copy of the planned loop at half the voltage, but the tone of the SFDR
row is fixed at 0.5 V. The suggested fix does not close the case.

A fix can lower the gain from the input to the first integrator while the
loop keeps its coefficients. With Cs/Ci = 0.25 (Ci = 8 pF or Cs = 1 pF) and
the quantizer summing vin + 4 I1 + 2 I2, the bits are the same as those of
the planned loop and the first integrator peaks at 0.427 V, within the OTA
range. The weights of the quantizer sum belong to the second stage and the
quantizer, which are not part of this release. The choice is open.

Until it is made, the following rule applies to the OTA and the integrator.
The output range of fc_ota and the swing of the integrator benches must cover
the peak first-integrator swing that ``finsizer.modulator`` gives for the
references, Cs/Ci and 0.5 V tone of the design. The integrator bench at
ss_hot and ss_cold (1.425 V) drives d with the bit stream of the model for
the 0.5 V tone.

2.4 Case 2, settling of the integrating phase
---------------------------------------------

The case took tau = 2.4 ns from gm = 2.4 mS, beta = 0.67 and a load of
2.5 pF plus 1.33 pF. In the integrating phase the 2 pF load of the GBW row is
not present, because the second stage samples in the other phase. With
Cp = 0.4 pF at each summing node, beta is 0.625 and each output carries
Ci(Cs + Cp)/(Ci + Cs + Cp) = 1.5 pF, 0.5 pF of wiring and 0.1 pF of CMFB
capacitors, 2.1 pF in all. This gives tau = 2.1 pF / (0.625 x 2.4 mS) =
1.40 ns.

The conclusion of the case holds all the same. An OTA that only meets the
slew-rate row (100 V/us with 2.6 pF on each output) slews at about 124 V/us
into 2.1 pF. It needs 4.7 ns to bring the 0.75 V output step within
SR x tau = 0.17 V, and about 53 mV is left after the 6.3 ns of T_settle at
ss_cold, against 0.76 mV for -70 dB of the charge on Cs. The same method
reproduces the plain folded cascode of the plan budget (2.5 ns of slewing,
18 mV). For the recycling folded cascode (340 V/us, tau = 0.70 ns) it gives
1.5 ns of slewing and 0.25 mV, within 0.76 mV.

This is finding B1. The OTA is sized against the integrating phase in step 3
and the settling row of the integrator holds it on the extracted netlist in
step 5. The case is already handled.

2.5 Case 3, references of the SFDR bench
----------------------------------------

An off nfet_01v8_lvt (46.6/0.35 um) was run at its operating point with its
body and source at an input of 1.0 V and its drain at the bottom-plate
level, and an off pfet_01v8_lvt (210/0.35 um) with its body and source at
0.5 V. The next table gives the body current.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - corner
     - NMOS, refn = 0.25 V
     - NMOS, VCM = 0.75 V
     - PMOS, refp = 1.25 V
     - PMOS, VCM = 0.75 V
   * - tt
     - 52 uA
     - 18 pA
     - 17 uA
     - 12 pA
   * - ss_hot
     - 1.5 uA
     - 5.5 pA
     - 0.55 uA
     - 4.0 pA
   * - ss_cold
     - 2.2 mA
     - 0.15 nA
     - 1.4 mA
     - 0.09 nA
   * - ff_cold
     - 2.2 mA
     - 0.15 nA
     - 1.4 mA
     - 0.09 nA

Note that in these runs the junction current of the kit models falls as the
temperature rises, and the cold corners give the largest current. With both
references at VCM the junction is forward-biased by at most 0.25 V and
sampler_sfdr cannot see a well left on the input. The current at the real
references is caught by the real-reference bench of finding R1. The
distortion of the branch with the real references is not measured, because
the input gate then tracks a step of up to 1 V from a reference instead of
one of up to 0.25 V from VCM.

sampler_sfdr runs with refp = 1.25 V and refn = 0.25 V, once with d held at
1 and once with d held at 0, and the rows sfdr_corners, sfdr and
sfdr_cold_mismatch take the lower of the two figures. The check of the
fundamental applies to both runs (benches/sampler_sfdr.sp,
benches/sampler_fft.py).

2.6 Case 4, phase of clk and the DAC bit
----------------------------------------

With a DAC that uses d[n-1] and a quantizer gain of k, the characteristic
equation of the loop is z^3 - 2 z^2 + (1 + 2k) z - k = 0, where k = 1 for
the loop with unit integrator gains. For k = 1 (z^3 - 2 z^2 + 3 z - 1 = 0)
the roots are 0.430 and the pair 0.785 +- 1.307j of magnitude 1.525. For k = 0.5,
which is the planned loop with Cs/Ci = 0.5, the roots are 0.352 and
the pair 0.824 +- 0.861j of magnitude 1.191. The Jury conditions need k < 1 and
1 - k^2 > 1 at once, and no positive quantizer gain meets both.

The behavioural model agrees. With the 0.5 V tone, the first integrator
peaks at 0.854 V when the DAC uses d[n] and at 17.9 V after 8192 clocks when
it uses d[n-1]. At zero input the delayed loop reaches 15.5 V after 1024
clocks and 45 V after 8192 clocks, and it keeps growing.

The clock generator of step 4 follows the rule below, and its rows
clock_phase and clock_capture hold it (section 4). The rule applies to the
ports of first_integrator as well. F1 and F1d are high while clk is low, and
F2, F2d1 and F2d2 are high while clk is high. d is captured on the rising
edge of clk that ends F1, and F2d1 and F2d2 rise only after that edge. The
quantizer must present d[n], decided from the samples of F1 in the same
period, with its setup time before that edge. For d = 1 the bottom plate of
the capacitor that samples inp is switched to refp and that of the capacitor
that samples inn to refn. For d = 0 the two references are exchanged. The
differential output then moves by (Cs/Ci)((inp - inn) - (refp - refn)) for
d = 1.

2.7 Case 5, clocks of the distortion runs
-----------------------------------------

The tracking phase of F1d is about Ts/2 - t_nol - t_f. With the delay of
0.3 ns, edges of 0.15 ns and the gap of 0.1 ns, t_nol is 0.55 ns and the
tracking phase is 7.11 ns at tt. If delays and edges grow 1.5 times at
ss_cold, it falls to 6.76 ns. The T_settle of 6.3 ns that the plan takes at
ss_cold implies a growth of about 1.8 times and a tracking phase of about
6.57 ns. The settling error of the gate grows by exp(dT/tau). For a gate
with tau = 1 ns the loss is 3.0 dB at 6.76 ns and 4.7 dB at 6.57 ns. For the
gate at the sizing target (tau = 0.81 ns, -70 dB in 6.5 ns) it is 3.8 dB and
5.9 dB. This is as large as the 3.5 dB of margin that the plan gives for the
bulk-tied gate at ss, -40 C. The clock-generator
bench of finding B2 measures the gap between F1d and F2d, but no check holds
the order of F1 and F1d on which bottom-plate sampling relies. The case
holds.

sampler_sfdr ran at each corner with bench clocks whose delays and edges
were those that the sizing predicted for clock_generator at that corner
(doc/sampling_branch.rst, section 3). From step 4 it runs with the simulated
phases of the generator (section 4). The following rules apply to the
generator and the integrator.

- The clock_generator bench measures at each corner that the fall of F1d
  starts after the fall of F1 has ended, and that the fall of F2d1 and F2d2
  starts after the fall of F2 has ended.
- first_integrator carries an SFDR row of at least 70 dB, measured on the
  extracted netlist with its own clock generator at each corner.


3. Findings of the OTA step
===========================

The cases S1 and S2 of the second review of the plan and the findings T1 to
T5 of the review of the OTA step are listed in the next table with the test
or run that covers each in step 3. The figures are those of doc/fc_ota.rst.

.. list-table::
   :header-rows: 1
   :widths: 5 35 45 15

   * - id
     - failing case
     - covered by
     - state
   * - S1
     - The first integrator peaks at 0.854 V differential, beyond the
       +-0.5 V of the OTA plan.
     - ota_settle measures the gain curve at eleven outputs from -1.0 V to
       +1.0 V at every corner and the row loop_sfdr judges it in the loop.
       The integrator bench at 1.425 V comes with step 5.
     - open (loop_sfdr)
   * - S2
     - An OTA that meets only its rows does not settle the integrating
       phase, and the kick through Ci adds about 0.6 V of slewing.
     - ota_settle at every corner with the loop post script, in
       ``signoff run`` on the extracted OTA.
     - open (loop_sfdr)
   * - T1
     - The recycling form draws (K + 1) I_t/2, and K = 3 at 640 uA exceeds
       the supply row.
     - The sizing counts (K + 1) I_t/2, the control devices and the bias
       legs against 1.2 mA, and tests/test_fc_ota.py refuses K = 3 at
       I_t = 640 uA. The row supply_current is met at every corner on the
       extracted OTA (at most 1.109 mA, ff_cold).
     - met
   * - T2
     - F2 sized at VCMI has a high on-resistance where the kick takes the
       summing node.
     - ota_settle runs the drawn switches of the sampling branch with bench
       clocks at every corner. F2 is not re-sized over the range of the
       kick, which stays in signoff/pending (doc/fc_ota.rst, section 6.4).
     - open
   * - T3
     - Large steps start on the opposite side of zero, which a bench that
       starts from zero never reaches.
     - ota_settle runs starts of -0.85 V, 0 V and +0.85 V at every corner,
       and the model interpolates in start and step. A model test shows that
       a start-dependent table changes the SFDR (tests/test_modulator.py).
       ota_settle refuses its runs at every corner on the extracted OTA in
       the sign-off run of 2026-12-23, and on the schematic at tt in
       ``finsizer compare --extracted`` and at the other corners in
       ``make compare-corners`` of the same day, and no measured table
       reaches the model (doc/fc_ota.rst, section 6.2).
     - open (loop_sfdr)
   * - T4
     - The recycling form slews with unequal currents, which moves the
       output common mode.
     - ota_settle closes the common-mode loop through a switched-capacitor
       CMFB and prints the excursion of a run that it accepts. It refuses
       its runs on the drawn OTA (doc/fc_ota.rst, section 6.2), and the
       excursion read from the logs of the extracted runs is 142 mV to
       169 mV. The NMOS control devices can steer I_t/4 on each side.
     - open (ota_settle refuses its runs), integrator rows in step 5
   * - T5
     - The peak of the integrator depends on the starting phase of the tone.
     - The tone starts at phase zero, the modulator fails when its state
       leaves the measured gain curve, and a model test prints the peak at
       several starting phases (tests/test_modulator.py).
     - covered


4. Findings of the CMFB and clock step
======================================

Finding B2 of the design review, the cases S4 and S5 of the second review
and finding T4 of the review of the OTA step are listed in the next table
with the runs that cover them in step 4. The figures are those of
doc/clock_generator.rst and doc/sc_cmfb.rst, from runs of 2026-12-23. The
``signoff run signoff/first_integrator.toml`` that gave the clock rows ran
the clock bench of ten periods. The ``signoff sim`` runs of clock_gen on the
extracted generator ran the six-period bench of commit c32fe08. A spec-only
sign-off run on commit a3760f8 (same design, six-period bench) met the clock
rows on the extracted generator at every corner, with clock_gap at least
0.175 ns, clock_settle at least 7.097 ns, and order, phase and capture at 1.
The start-up figures of sc_cmfb come from ``finsizer compare --extracted``
in ``make test`` on the schematic and from ``make compare-corners`` on the
extracted cell.

.. list-table::
   :header-rows: 1
   :widths: 5 30 50 15

   * - id
     - failing case
     - covered by
     - state
   * - B2
     - F1d is still falling when F2d rises, which shorts the input to a
       reference through the bottom plate.
     - The generator starts F2 only once x1d, the delayed side of F1d, has
       switched, and the tool sizes it for a gap of 1.5 times 0.1 ns at
       every corner. The row clock_gap (at least 0.1 ns, both gaps, true
       phases against true phases and complements against complements)
       and the row clock_settle (T_settle at least 6.3 ns by equation 14 on
       the simulated edges) are met on the extracted generator at every
       corner. ``finsizer compare`` holds
       T_settle against the prediction of equation 14 within 10 % at every
       corner on the schematic (+0.8 % to +2.5 % in the run of ``make test``
       of 2026-12-23).
     - met
   * - S4
     - The phase of clk against F1 and F2 was undefined, and a DAC that
       applies the previous bit makes the loop unstable.
     - The row clock_phase (F1 falls after the rising edge of clk and rises
       after its falling edge, F2 rises after F1 has fallen) and the row
       clock_capture (d changing 0.3 ns before and after each rising edge
       selects F2d1 or F2d2 by the bit at the edge in the next F2) are met
       on the extracted generator at every corner.
     - met
   * - S5
     - Fixed bench clocks hide slow edges of the generator, and a corner
       where F1d falls before F1 loses bottom-plate sampling.
     - The row clock_order (F1d and F1db switch off only after F1 and F1b,
       F2d1 or F2d2 only after F2, in every period) is met on the extracted
       generator at every corner. sampler_sfdr and sampler_ref run with the
       phases of the generator's schematic simulated at their corner and
       sample, in ``signoff run`` for the rows sfdr_corners, sfdr,
       sfdr_cold_mismatch and ref_charge_linearity. The SFDR row of the
       integrator with its own clocks comes with step 5.
     - met, integrator row in step 5
   * - T4
     - The unequal slewing of the recycling form moves the output common
       mode, which an ideal common-mode loop hides.
     - ota_settle closes its common-mode loop through the schematic of
       sc_cmfb. It still refuses its runs on the final-value check, so no
       loop SFDR stands (signoff/pending). The excursion read from the
       refused tt run on the schematic is 152 mV. ``finsizer compare``
       compares the start-up error of the output common mode from both rails
       with its limit of 5 mV on the schematic at every corner. Where the
       limit is missed, compare looks up the row
       finsizer:cell:sc_cmfb:startup in signoff/pending and fails if the row
       is absent, and the test
       test_cmfb_start_up_within_the_limit_at_every_corner lists it as a
       miss. The start-up is not a sign-off row, so no ``signoff run`` holds
       it. The run of ``make test`` of 2026-12-23 gave 21.61 mV to
       121.19 mV on the schematic.
     - open

