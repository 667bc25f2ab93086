ota_dc
* ---------------------------------------------------------------------------
* ota_dc.sp   DC gain over the output range and supply current
* ---------------------------------------------------------------------------

* The servo is an integrator whose unity-gain frequency fservo is 1 uHz,
* with a DC gain of 1000 (Rservo) so that the operating point stays well
* conditioned; the slope below does not depend on how closely the servo
* meets its target, because it reads both pins. The gain at
* an output is the slope of v(outp, outn) against v(inp, inn) at the OTA's
* pins, from two DC sweeps of the target from 0 V outwards in 50 mV steps.
* The slope is taken over +-50 mV of output, with tolerances that read the
* 100 uV of input across it at 60 dB to about 1e-2 (0.1 dB).

* With ngbehavior=hsa, as the sign-off sets it for the kit, most points of
* the sweeps reach their DC solution only through gmin stepping. With the
* default limit of 50 iterations (itl2), one point at ff_cold failed gmin
* and source stepping and came from the transient fallback, which is not a DC
* solution because Cservo holds the servo node over the short transient.
* itl2 = 200 takes that point through gmin stepping as well.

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
Rservo  servo 0 1k
Vac     drive servo dc 0 ac 1
Binp    inp 0 V = v(vcmi) + v(drive) / 2
Binn    inn 0 V = v(vcmi) - v(drive) / 2

Xota inp inn outp outn vcmfb cmfb_bias iref vdd vss fc_ota
Clp  outp 0 2p
Cln  outn 0 2p

.options reltol=1e-6 vntol=1e-10 abstol=1e-15 itl2=200

.control
* Vectors made before the first analysis are seen from every plot.
let gain_min_db = 1e30
let rising = 1

* supply current at 0 V
op
let idd_ma = -1000 * i(vdd)
echo "idd_ma = $&idd_ma"

* rising outputs, then falling ones; index k of a sweep is at k * 50 mV
foreach sense p m
  if rising = 1
    dc vtarget 0 1.05 0.05
  else
    dc vtarget 0 -1.05 -0.05
  end
  let vid = v(inp) - v(inn)
  let vod = v(outp) - v(outn)
  compose steps values 0 4 8 10 12 16 20
  let j = 0
  foreach point 0p0 0p2 0p4 0p5 0p6 0p8 1p0
    let k = steps[j]
    let j = j + 1
    if k = 0
      let gain = db((vod[1] - vod[0]) / (vid[1] - vid[0]))
    else
      let gain = db((vod[k + 1] - vod[k - 1]) / (vid[k + 1] - vid[k - 1]))
    end
    if k = 0
      if rising = 1
        echo "gain_db_0p0 = $&gain"
      end
    else
      echo "gain_db_$sense$point = $&gain"
    end

    * The least gain is taken over -0.5 V to +0.5 V.
    if k le 10
      let gain_min_db = min(gain_min_db, gain)
    end
  end
  let rising = 0
end

echo "gain_min_db = $&gain_min_db"
.endc
.end
