* the analog front end without the sequencer, enabled, no fast charge
vdda_source vdda_feed 0 {vdd}
rdda_feed vdda_feed vdda 0.5

iref 0 iref_pin 50u
rref iref_pin 0 100Meg

ven_a en_a_source 0 {vdd}
ren_a en_a_source en_a 100
vfc fc_source 0 0
rfc fc_source fc 100

cpd in 0 300f
coutp outp 0 100f
coutn outn 0 100f

.include $ROOT/ip/budrx.spice
xfrontend vdda 0 in iref_pin en_a fc outp outn bias_gate bias_cascode budrx_analog
