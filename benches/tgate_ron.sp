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

* the input gate over the whole range, the reference gate at refn and refp
let ron_in_max_ohm = vecmax(ron_in)
let ron_ref_ends_ohm = max(ron_ref[0], ron_ref[length(ron_ref) - 1])
echo "ron_in_max_ohm = $&ron_in_max_ohm"
echo "ron_ref_ends_ohm = $&ron_ref_ends_ohm"

* the curves, one figure for each point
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
