ota_noise
* ---------------------------------------------------------------------------
* ota_noise.sp   Input-referred noise from 1 kHz to 200 kHz
* ---------------------------------------------------------------------------

* The deck is the setup of ota_dc at 0 V. Above 1 Hz the servo's loop gain
* is below 1e-6 times the OTA's gain, so the gain from Vac to the output is
* the OTA's open-loop gain, and the noise is referred to its differential
* input.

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
* A linear sweep ends on 200 kHz, where a decade sweep stops short of it.
* ngspice's own integral (inoise_total) came out NaN for the drawn OTA,
* whose input noise falls as 1/f over the band, so the input-referred
* spectrum is integrated here by the trapezoidal rule on the 100 Hz grid.
noise v(outp, outn) vac lin 1991 1k 200k
setplot noise1
let power = inoise_spectrum * inoise_spectrum
let count = length(power)
let step = frequency[1] - frequency[0]
let area = (mean(power) * count - (power[0] + power[count - 1]) / 2) * step
let noise_uvrms = 1e6 * sqrt(real(area))
echo "noise_uvrms = $&noise_uvrms"
.endc
.end
