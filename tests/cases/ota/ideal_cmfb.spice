* ---------------------------------------------------------------------------
* ideal_cmfb.spice   Stand-in sc_cmfb of ideal switches
* ---------------------------------------------------------------------------

* Cc joins each output to vcmfb; Cr sits between vcm and cmfb_bias in F1 and
* beside Cc in F2, as in sc_cmfb, with 0.08 pF and 0.02 pF and switches of
* 0.1 S that follow their clocks. The stand-in OTA of the tests reads vcmfb
* through its own common-mode offset.

.subckt cmfb_switch a b en vdd
Bswitch a b I = v(a, b) * (1e-12 + 0.1 * v(en) / v(vdd))
.ends

.subckt sc_cmfb outp outn vcm cmfb_bias vcmfb f1 f1b f2 f2b vdd vss
Ccp  outp vcmfb 0.08p
Ccn  outn vcmfb 0.08p
Crp  rp_o rp_g  0.02p
Crn  rn_o rn_g  0.02p
Xrp1 rp_o vcm       f1 vdd cmfb_switch
Xrp2 rp_g cmfb_bias f1 vdd cmfb_switch
Xrp3 rp_o outp      f2 vdd cmfb_switch
Xrp4 rp_g vcmfb     f2 vdd cmfb_switch
Xrn1 rn_o vcm       f1 vdd cmfb_switch
Xrn2 rn_g cmfb_bias f1 vdd cmfb_switch
Xrn3 rn_o outn      f2 vdd cmfb_switch
Xrn4 rn_g vcmfb     f2 vdd cmfb_switch
.ends
