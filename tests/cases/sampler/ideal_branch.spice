* ---------------------------------------------------------------------------
* ideal_branch.spice   Linear stand-in of sampling_branch for the floor
* ---------------------------------------------------------------------------

* Each switch is a conductance of 20 mS that follows its clock, so the sampled
* charge is linear in the input and every spur is numerical. The wells of the
* gates sit at the rails, as the benches probe them by name, and the branch
* draws 1 mA from vdd while F2 is high, so that its supply current is known.

.subckt ideal_switch a b en vdd vss
.param gon = 20m goff = 1p
Bswitch a b I = v(a, b) * (goff + gon * v(en, vss) / v(vdd, vss))
.ends

.subckt tgate_in a b en enb vdd vss
Xswitch a b en vdd vss ideal_switch
Rpw pw vss 1
Rnw nw vdd 1
.ends

.subckt tgate_ref a b en enb vdd vss
Xswitch a b en vdd vss ideal_switch
Rpw pw vss 1
Rnw nw vdd 1
.ends

.subckt sampling_branch inp inn refp refn vcmi sump sumn f1 f1b f1d f1db f2 f2b f2d1 f2d1b f2d2 f2d2b vdd vss

* known supply load
Bload vdd vss I = 1m * v(f2, vss) / v(vdd, vss)

* p side
XIN_P  inp  bp_p f1d  f1db  vdd vss tgate_in
XR1_P  refp bp_p f2d1 f2d1b vdd vss tgate_ref
XR2_P  refn bp_p f2d2 f2d2b vdd vss tgate_ref
XCS_P1 tp_p bp_p sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XCS_P2 tp_p bp_p sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XF1_P  tp_p vcmi f1 vdd vss ideal_switch
XF2_P  tp_p sump f2 vdd vss ideal_switch

* n side
XIN_N  inn  bp_n f1d  f1db  vdd vss tgate_in
XR1_N  refn bp_n f2d1 f2d1b vdd vss tgate_ref
XR2_N  refp bp_n f2d2 f2d2b vdd vss tgate_ref
XCS_N1 tp_n bp_n sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XCS_N2 tp_n bp_n sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XF1_N  tp_n vcmi f1 vdd vss ideal_switch
XF2_N  tp_n sumn f2 vdd vss ideal_switch
.ends
