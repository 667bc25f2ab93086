ota_slew
* ---------------------------------------------------------------------------
* ota_slew.sp   Slew rate in capacitive unity feedback, both directions
* ---------------------------------------------------------------------------

* The capacitors leave the OTA's inputs without a DC path, so each capacitor
* has 1 Gohm across it. The resistors give the same gain of -1 as the
* capacitors and pass 0.04 % of the charge in 100 ns. With the drive at
* 2 vcmi - vcm the inputs sit at vcmi while the outputs sit at vcm.

.param vcmi   = 0.45
.param vcm    = 0.70
.param acm    = 30
.param vdrive = {2 * vcmi - vcm}
.param cin    = 0.25p
.param cfb    = 0.25p
.param rdc    = 1g
.param trise  = 5n
.param tfall  = 55n
.param tedge  = 10p
.param tstop  = 105n
.csparam trise = {trise}
.csparam tfall = {tfall}
.csparam tstop = {tstop}

* supplies, common modes and bias
Vdd  vdd  0 {vdd}
Vss  vss  0 0
Vcm  vcm  0 {vcm}
Iref 0 iref dc 10u

* common-mode loop
Bcm vcmfb 0 V = v(cmfb_bias) + acm * ((v(outp) + v(outn)) / 2 - v(vcm))

* drive: 1 V differential down at trise, back up at tfall
Vdp dp 0 pwl(0 {vdrive + 0.25} {trise} {vdrive + 0.25} {trise + tedge} {vdrive - 0.25}
+            {tfall} {vdrive - 0.25} {tfall + tedge} {vdrive + 0.25})
Vdn dn 0 pwl(0 {vdrive - 0.25} {trise} {vdrive - 0.25} {trise + tedge} {vdrive + 0.25}
+            {tfall} {vdrive + 0.25} {tfall + tedge} {vdrive - 0.25})

* inverting unity feedback, so v(outp, outn) = -v(dp, dn)
Cinp dp   inn {cin}
Rinp dp   inn {rdc}
Cfbp outp inn {cfb}
Rfbp outp inn {rdc}
Cinn dn   inp {cin}
Rinn dn   inp {rdc}
Cfbn outn inp {cfb}
Rfbn outn inp {rdc}

Xota inp inn outp outn vcmfb cmfb_bias iref vdd vss fc_ota
Clp  outp 0 2p
Cln  outn 0 2p

.tran 10p {tstop} 0 20p

.control
run
let vout = v(outp, outn)

* levels before and after each step
let before_rise = trise - 0.1n
let before_fall = tfall - 0.1n
let before_end  = tstop - 0.1n
meas tran low_v  find vout at = $&before_rise
meas tran high_v find vout at = $&before_fall
meas tran end_v  find vout at = $&before_end

* 20 % and 80 % of each step
let rise20 = low_v + 0.2 * (high_v - low_v)
let rise80 = low_v + 0.8 * (high_v - low_v)
let fall20 = high_v - 0.2 * (high_v - end_v)
let fall80 = high_v - 0.8 * (high_v - end_v)
meas tran rise20_s when vout = $&rise20 rise = 1 from = $&trise to = $&tfall
meas tran rise80_s when vout = $&rise80 rise = 1 from = $&trise to = $&tfall
meas tran fall20_s when vout = $&fall20 fall = 1 from = $&tfall to = $&tstop
meas tran fall80_s when vout = $&fall80 fall = 1 from = $&tfall to = $&tstop

let slew_rise_vus = 0.6 * (high_v - low_v) / (rise80_s - rise20_s) / 1e6
let slew_fall_vus = 0.6 * (high_v - end_v) / (fall80_s - fall20_s) / 1e6
let slew_vus = min(slew_rise_vus, slew_fall_vus)
echo "slew_rise_vus = $&slew_rise_vus"
echo "slew_fall_vus = $&slew_fall_vus"
echo "slew_vus = $&slew_vus"
.endc
.end
