* ---------------------------------------------------------------------------
* ideal_cmfb.spice   Stand-in sc_cmfb that loads nothing
* ---------------------------------------------------------------------------

.subckt sc_cmfb outp outn vcm cmfb_bias vcmfb f1 f1b f2 f2b vdd vss
Rfb vcmfb vss 1e9
.ends
