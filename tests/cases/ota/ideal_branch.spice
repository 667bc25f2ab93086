* ---------------------------------------------------------------------------
* ideal_branch.spice   Sampling branch of ideal switches and capacitors
* ---------------------------------------------------------------------------

* Each switch conducts 1 S at the full clock, so a bottom-plate step is over
* within the first tenth of an edge and the branch adds no time constant of
* its own to the integrating phase.

.subckt branch_switch a b en vdd vss
Bswitch a b I = v(a, b) * (1e-12 + 1 * v(en, vss) / v(vdd, vss))
.ends

.subckt sampling_branch inp inn refp refn vcmi sump sumn f1 f1b f1d f1db f2 f2b f2d1 f2d1b f2d2 f2d2b vdd vss

* p side
Xin_p inp  bp_p f1d  vdd vss branch_switch
Xr1_p refp bp_p f2d1 vdd vss branch_switch
Xr2_p refn bp_p f2d2 vdd vss branch_switch
Ccs_p tp_p bp_p 2p
Xf1_p tp_p vcmi f1   vdd vss branch_switch
Xf2_p tp_p sump f2   vdd vss branch_switch

* n side
Xin_n inn  bp_n f1d  vdd vss branch_switch
Xr1_n refn bp_n f2d1 vdd vss branch_switch
Xr2_n refp bp_n f2d2 vdd vss branch_switch
Ccs_n tp_n bp_n 2p
Xf1_n tp_n vcmi f1   vdd vss branch_switch
Xf2_n tp_n sumn f2   vdd vss branch_switch
.ends
