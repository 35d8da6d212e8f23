BUDRX limiter input-referred offset and headroom
.include $ROOT/ip/limiter.spice
.param cm={vdd - 0.19}
.param step=0

vdda vdda 0 {vdd}
ven en_a 0 {vdd}
vinp inp 0 {cm + step}
vinn inn 0 {cm}
vthp thp 0 {cm}
vthn thn 0 {cm}
ibias ibl 0 200u
itrimp s1p 0 20u
itrimn s1n 0 20u
xdut vdda 0 inp inn thp thn s1p s1n doutp doutn ibl en_a limiter
coutp doutp 0 50f
coutn doutn 0 50f

.control
op
let zero = v(s1p) - v(s1n)
set zero_level = "$&zero"
* headroom of signal and bias devices
let margin_mainp_mv = 1e3 * (@n.xdut.xmainp.nsg13_lv_nmos[vds] - @n.xdut.xmainp.nsg13_lv_nmos[vdss])
let margin_mainn_mv = 1e3 * (@n.xdut.xmainn.nsg13_lv_nmos[vds] - @n.xdut.xmainn.nsg13_lv_nmos[vdss])
let margin_thrp_mv = 1e3 * (@n.xdut.xthrp.nsg13_lv_nmos[vds] - @n.xdut.xthrp.nsg13_lv_nmos[vdss])
let margin_thrn_mv = 1e3 * (@n.xdut.xthrn.nsg13_lv_nmos[vds] - @n.xdut.xthrn.nsg13_lv_nmos[vdss])
let margin_tmainp_mv = 1e3 * (@n.xdut.xtmainp.nsg13_lv_nmos[vds] - @n.xdut.xtmainp.nsg13_lv_nmos[vdss])
let margin_tmainn_mv = 1e3 * (@n.xdut.xtmainn.nsg13_lv_nmos[vds] - @n.xdut.xtmainn.nsg13_lv_nmos[vdss])
let margin_tthrp_mv = 1e3 * (@n.xdut.xtthrp.nsg13_lv_nmos[vds] - @n.xdut.xtthrp.nsg13_lv_nmos[vdss])
let margin_tthrn_mv = 1e3 * (@n.xdut.xtthrn.nsg13_lv_nmos[vds] - @n.xdut.xtthrn.nsg13_lv_nmos[vdss])
let margin_gain1_inp_mv = 1e3 * (@n.xdut.xgain1.xinp.nsg13_lv_nmos[vds] - @n.xdut.xgain1.xinp.nsg13_lv_nmos[vdss])
let margin_gain1_tail_mv = 1e3 * (@n.xdut.xgain1.xtail.nsg13_lv_nmos[vds] - @n.xdut.xgain1.xtail.nsg13_lv_nmos[vdss])
let margin_gain5_inp_mv = 1e3 * (@n.xdut.xgain5.xinp.nsg13_lv_nmos[vds] - @n.xdut.xgain5.xinp.nsg13_lv_nmos[vdss])
let margin_gain5_tail_mv = 1e3 * (@n.xdut.xgain5.xtail.nsg13_lv_nmos[vds] - @n.xdut.xgain5.xtail.nsg13_lv_nmos[vdss])
let margin_outp_mv = 1e3 * (@n.xdut.xoutp.nsg13_lv_nmos[vds] - @n.xdut.xoutp.nsg13_lv_nmos[vdss])
let margin_outtail_mv = 1e3 * (@n.xdut.xouttail.nsg13_lv_nmos[vds] - @n.xdut.xouttail.nsg13_lv_nmos[vdss])
let margin_bwide_mv = 1e3 * (@n.xdut.xbwide.nsg13_lv_nmos[vds] - @n.xdut.xbwide.nsg13_lv_nmos[vdss])
let margin_bref_mv = 1e3 * (@n.xdut.xbref.nsg13_lv_nmos[vds] - @n.xdut.xbref.nsg13_lv_nmos[vdss])
let margin_ndiode_mv = 1e3 * (@n.xdut.xndiode.nsg13_lv_nmos[vds] - @n.xdut.xndiode.nsg13_lv_nmos[vdss])
let margin_gdiode_mv = 1e3 * (@n.xdut.xgdiode.nsg13_lv_nmos[vds] - @n.xdut.xgdiode.nsg13_lv_nmos[vdss])
print margin_mainp_mv margin_mainn_mv margin_thrp_mv margin_thrn_mv margin_tmainp_mv margin_tmainn_mv margin_tthrp_mv margin_tthrn_mv margin_gain1_inp_mv margin_gain1_tail_mv margin_gain5_inp_mv margin_gain5_tail_mv margin_outp_mv margin_outtail_mv margin_bwide_mv margin_bref_mv margin_ndiode_mv margin_gdiode_mv

alterparam step=1m
reset
op
let slope = (v(s1p) - v(s1n) - $zero_level) / 1e-3
let lim_offset_mv = -1e3 * $zero_level / slope
let lim_s1_gain = slope
print lim_offset_mv lim_s1_gain
.endc
.end
