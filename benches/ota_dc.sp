ota_dc
* ---------------------------------------------------------------------------
* ota_dc.sp   DC gain over the output range and supply current
* ---------------------------------------------------------------------------

* The servo is an integrator whose unity-gain frequency fservo is 1 uHz, so
* at 1 Hz its loop gain is below 1e-6 times the OTA's gain, while at DC it
* holds the differential output at each target exactly. The gain is read as
* v(outp, outn)/v(inp, inn) at the OTA's pins in an AC analysis at 1 Hz,
* which is the small-signal gain of that operating point and needs no
* difference of two nearly equal operating points.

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
* Vectors made before the first analysis are seen from every plot.
let gain_min_db = 1e30
let output_v = 0
let k = 0

* supply current at 0 V
op
let idd_ma = -1000 * i(vdd)
echo "idd_ma = $&idd_ma"

* gain at eleven outputs from -1.0 V to +1.0 V with -0.5 V and +0.5 V
* among them, in rising order so that each operating point starts from the
* one before
foreach point m1p0 m0p8 m0p6 m0p5 m0p4 m0p2 0p0 p0p2 p0p4 p0p5 p0p6 p0p8 p1p0
  let output_v = -1 + 0.2 * k
  if k = 3
    let output_v = -0.5
  end
  if k > 3
    let output_v = -1 + 0.2 * (k - 1)
  end
  if k = 9
    let output_v = 0.5
  end
  if k > 9
    let output_v = -1 + 0.2 * (k - 2)
  end
  alter vtarget dc = $&output_v
  ac lin 1 1 1
  let gain = db(v(outp, outn) / v(inp, inn))
  echo "gain_db_$point = $&gain"

  * The least gain is taken over -0.5 V to +0.5 V, for which the points
  * at +-0.5 V are added to the grid.
  if abs(output_v) le 0.5001
    let gain_min_db = min(gain_min_db, gain)
  end
  let k = k + 1
end

echo "gain_min_db = $&gain_min_db"
.endc
.end
