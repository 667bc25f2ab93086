tgate_ron
* ---------------------------------------------------------------------------
* tgate_ron.sp   On-resistance of the transmission gates over the signal range
* ---------------------------------------------------------------------------

* supplies and gate drive
Vdd  vdd 0 {vdd}
Vss  vss 0 0
Ven  en  0 {vdd}
Venb enb 0 0

* signal level, with 1 mV across each gate
Vsig  sig   0   0.75
Vain  a_in  sig dc  0.5m
Vbin  b_in  sig dc -0.5m
Varef a_ref sig dc  0.5m
Vbref b_ref sig dc -0.5m

Xin  a_in  b_in  en enb vdd vss tgate_in
Xref a_ref b_ref en enb vdd vss tgate_ref

.control
dc Vsig 0.25 1.25 0.025
let ron_in  = 1m / abs(i(Vbin))
let ron_ref = 1m / abs(i(Vbref))
let k = 0
while k < length(ron_in)
  let mv = floor(1000 * v(sig)[k] + 0.5)
  let r_in = ron_in[k]
  let r_ref = ron_ref[k]
  echo "ron_in_$&mv = $&r_in"
  echo "ron_ref_$&mv = $&r_ref"
  let k = k + 1
end
.endc
.end
