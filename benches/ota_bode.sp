ota_bode
* ---------------------------------------------------------------------------
* ota_bode.sp   Open-loop gain and phase curve, 2 pF loads
* ---------------------------------------------------------------------------

* The setup of ota_ac: the servo holds the differential output at 0 V, and
* above 1 Hz the gain v(outp, outn)/v(inp, inn) at the OTA's pins is the
* open-loop gain. The curve is written to bode.txt in the run folder.

.param vcmi   = 0.45
.param vcm    = 0.70
.param acm    = 30
.param fservo = 1e-6

* supplies, common modes and bias
Vdd  vdd  0 {vdd}
Vss  vss  0 0
Vcmi vcmi 0 {vcmi}
Vcm  vcm  0 {vcm}
Iref 0 iref dc 10u

* common-mode loop
Bcm vcmfb 0 V = v(cmfb_bias) + acm * ((v(outp) + v(outn)) / 2 - v(vcm))

* DC servo of the differential output, and the AC drive in its path
Vtarget target 0 dc 0
Bservo  0 servo I = v(target) - v(outp, outn)
Cservo  servo 0 {1 / (6.283185307179586 * fservo)}
Rservo  servo 0 1e15
Vac     drive servo dc 0 ac 1
Binp    inp 0 V = v(vcmi) + v(drive) / 2
Binn    inn 0 V = v(vcmi) - v(drive) / 2

Xota inp inn outp outn vcmfb cmfb_bias iref vdd vss fc_ota
Clp  outp 0 2p
Cln  outn 0 2p

.control
ac dec 50 1 10g
let gain = v(outp, outn) / v(inp, inn)
let gain_db = db(gain)
let phase_deg = 180 / pi * cph(gain)

* curve
set wr_singlescale
set wr_vecnames
wrdata bode.txt gain_db phase_deg

* unity-gain frequency and the phase there
meas ac gbw_hz when gain_db = 0 fall = 1
meas ac phase_gbw_deg find phase_deg at = gbw_hz
let gbw_mhz = gbw_hz / 1e6
let pm_deg = 180 + phase_gbw_deg
let points = length(gain_db)
echo "bode_points = $&points"
echo "gbw_mhz = $&gbw_mhz"
echo "pm_deg = $&pm_deg"
.endc
.end
