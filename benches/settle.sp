BUDRX front end from a full power-down, no light, the slow nodes against their settled values
* EN and FC come from the bench with the sequencer's shortest FC (30 ns) and earliest READY (40 ns)
.param t_enable=2n t_fc=30n
.csparam t_enable={t_enable}
.csparam t_fc={t_fc}

vdda_source vdda_feed 0 {vdd}
rdda_feed vdda_feed vdda 0.5

iref 0 iref_pin 50u
rref iref_pin 0 100Meg

ven_a en_a_source 0 pwl(0 0 {t_enable} 0 {t_enable+50p} {vdd})
ren_a en_a_source en_a 100
vfc fc_source 0 pwl(0 0 {t_enable} 0 {t_enable+50p} {vdd} {t_enable+t_fc} {vdd} {t_enable+t_fc+50p} 0)
rfc fc_source fc 100

cpd in 0 300f
coutp outp 0 100f
coutn outn 0 100f

.include $ROOT/ip/budrx.spice
xfrontend vdda 0 in iref_pin en_a fc outp outn bias_gate bias_cascode budrx_analog

.options method=gear reltol=1e-4
.control
save v(outp) v(outn) v(xfrontend.x) v(xfrontend.xr) v(xfrontend.xbuffer.reference) v(xfrontend.itia)
+ v(xfrontend.irep) v(xfrontend.ibuf) v(xfrontend.gp1) v(xfrontend.gpb) v(xfrontend.vcn)
+ v(xfrontend.xtia_bias.vls) v(xfrontend.gls) v(xfrontend.xbuffer.tail_gate) v(xfrontend.xtia.y)
+ v(xfrontend.xtia.yr)
tran 20p 300n 0 20p
wrdata settle.txt v(outp)-v(outn) v(xfrontend.x) v(xfrontend.xr) v(xfrontend.xbuffer.reference)
+ v(xfrontend.itia) v(xfrontend.irep) v(xfrontend.ibuf) v(xfrontend.gp1) v(xfrontend.gpb)
+ v(xfrontend.vcn) v(xfrontend.xtia_bias.vls) v(xfrontend.gls) v(xfrontend.xbuffer.tail_gate)
+ v(xfrontend.xtia.y) v(xfrontend.xtia.yr)
echo "t_enable = $&t_enable" > settle_times.txt
echo "t_fc = $&t_fc" >> settle_times.txt
.endc
.end
