BUDRX transimpedance and bandwidth of the tia alone with the 300 fF photodiode
* supply and controls, enabled, no fast charge
vdda_source vdda_feed 0 {vdd}
rdda_feed vdda_feed vdda 0.5
ven_a en_a_source 0 {vdd}
ren_a en_a_source en_a 100
vfc fc_source 0 0
rfc fc_source fc 100

* bias path
iref 0 iref_pin 50u
rref iref_pin 0 100Meg
xbias vdda 0 iref_pin en_a itia irep ibuf bias_gate bias_cascode bias
xtia_bias vdda 0 itia irep en_a fc xt gp1 gpb vcn gls tia_bias

* the drawn cell, with the buffer as its load
xtia vdda 0 in x xr gp1 gpb vcn gls en_a xt tia
xbuffer vdda 0 x xr outp outn ibuf en_a fc buffer
cpd in 0 300f
coutp outp 0 100f
coutn outn 0 100f

* wire loads between the blocks, as in the macro's top level
cw_x x 0 4f
cw_xr xr 0 4f
cw_itia itia 0 15f
cw_irep irep 0 15f
cw_ibuf ibuf 0 15f
cw_gp1 gp1 0 10f
cw_gpb gpb 0 10f
cw_vcn vcn 0 10f
cw_gls gls 0 10f

iin 0 in dc 0 ac 1

.control
save v(x)
ac dec 50 1meg 20g
let zt = db(v(x))
meas ac zt_dbohm find zt at=100meg
meas ac zt_low find zt at=10meg
meas ac zt_peak max zt
let edge = zt_low - 3
meas ac bw when zt=edge fall=last
let bw_ghz = bw / 1e9
let peaking_db = zt_peak - zt_low
print bw_ghz peaking_db
.endc
.end
