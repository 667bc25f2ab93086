* ---------------------------------------------------------------------------
* linear_ota.spice   Ideal stand-in of fc_ota for the bench tests
* ---------------------------------------------------------------------------

* Every element but Rnoise is noiseless, so the input-referred noise is that
* of Rnoise alone. The output current of each side is limited to ota_irise
* while the differential output rises and to ota_ifall while it falls, and
* with the default limits of 1 A the stand-in is linear. A bend adds a
* conductance to one output above the knee, so that the gain falls at one end
* of the output range.

.param ota_gm        = 2m
.param ota_gain      = 1000
.param ota_pole2     = 1e15
.param ota_irise     = 1
.param ota_ifall     = 1
.param ota_rnoise    = 1m
.param ota_gcm       = 1m
.param ota_cm_offset = 0
.param ota_level     = 0.70
.param ota_bias      = 0.75
.param ota_idd       = 1.1m
.param ota_idd_slope = 0.1m
.param ota_bend_p    = 0
.param ota_bend_n    = 0
.param ota_knee      = 0.15

.subckt fc_ota inp inn outp outn vcmfb cmfb_bias iref vdd vss

* input noise and second pole
Rnoise inp inx {ota_rnoise}
Gpole  vss pole inx inn 1
Gload  pole vss pole vss 1
Cpole  pole vss {1 / (6.283185307179586 * ota_pole2)}

* differential transconductance, limited in each direction
Bp vss  outp I = v(pole, vss) > 0 ? ota_irise * tanh(ota_gm * v(pole, vss) / (2 * ota_irise))
+                                 : ota_ifall * tanh(ota_gm * v(pole, vss) / (2 * ota_ifall))
Bn outn vss  I = v(pole, vss) > 0 ? ota_irise * tanh(ota_gm * v(pole, vss) / (2 * ota_irise))
+                                 : ota_ifall * tanh(ota_gm * v(pole, vss) / (2 * ota_ifall))

* output conductance towards the natural output level
Vlevel level vss {ota_level}
Gop    outp  level outp level {ota_gm / ota_gain}
Gon    outn  level outn level {ota_gm / ota_gain}
Bbendp outp  level I = ota_bend_p * max(v(outp, level) - ota_knee, 0) * max(v(outp, level) - ota_knee, 0)
Bbendn outn  level I = ota_bend_n * max(v(outn, level) - ota_knee, 0) * max(v(outn, level) - ota_knee, 0)

* common-mode control: raising vcmfb lowers both outputs, which sit at
* ota_level when vcmfb is ota_cm_offset above cmfb_bias
Bcp outp vss I = ota_gcm * (v(vcmfb, cmfb_bias) - ota_cm_offset)
Bcn outn vss I = ota_gcm * (v(vcmfb, cmfb_bias) - ota_cm_offset)
Vbias cmfb_bias vss {ota_bias}

* bias input and supply current
Rref iref vss 50k
Bdd  vdd  vss I = ota_idd + ota_idd_slope * v(outp, outn)
.ends
