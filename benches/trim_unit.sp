trim DAC alone: currents, steps, headroom and power-down
.include $ROOT/ip/trim_dac.spice

.param en=1 code=32
.param b5='floor(code/32)' b4='floor(code/16)-2*floor(code/32)' b3='floor(code/8)-2*floor(code/16)'
.param b2='floor(code/4)-2*floor(code/8)' b1='floor(code/2)-2*floor(code/4)' b0='code-2*floor(code/2)'

vdda vdda 0 {vdd}
ven en_a 0 {en*vdd}
* stage 1's loads leave its outputs about 0.3 V under the supply
vs1p s1p 0 dc {vdd-0.3} ac 1
vs1n s1n 0 {vdd-0.3}
vt5 t5 0 {b5*vdd}
vt4 t4 0 {b4*vdd}
vt3 t3 0 {b3*vdd}
vt2 t2 0 {b2*vdd}
vt1 t1 0 {b1*vdd}
vt0 t0 0 {b0*vdd}
* the lane's bias unit stops with EN_A
ibt ibt 0 {50u*en}

xdut vdda 0 s1p s1n t5 t4 t3 t2 t1 t0 ibt en_a trim_dac

.control
op
let i_p_ua = -1e6 * i(vs1p)
let i_n_ua = -1e6 * i(vs1n)
let isum_ua = i_p_ua + i_n_ua
let idiff_mid_ua = i_p_ua - i_n_ua
let i_vdda_ua = -1e6 * i(vdda)
print isum_ua idiff_mid_ua i_vdda_ua
let margin = vector(10)
let margin[0] = abs(@n.xdut.xpdiode.nsg13_lv_pmos[vds]) - @n.xdut.xpdiode.nsg13_lv_pmos[vdss]
let margin[1] = abs(@n.xdut.xpmirror.nsg13_lv_pmos[vds]) - @n.xdut.xpmirror.nsg13_lv_pmos[vdss]
let margin[2] = @n.xdut.xndiode.nsg13_lv_nmos[vds] - @n.xdut.xndiode.nsg13_lv_nmos[vdss]
let margin[3] = @n.xdut.xunit5.nsg13_lv_nmos[vds] - @n.xdut.xunit5.nsg13_lv_nmos[vdss]
let margin[4] = @n.xdut.xunit4.nsg13_lv_nmos[vds] - @n.xdut.xunit4.nsg13_lv_nmos[vdss]
let margin[5] = @n.xdut.xunit3.nsg13_lv_nmos[vds] - @n.xdut.xunit3.nsg13_lv_nmos[vdss]
let margin[6] = @n.xdut.xunit2.nsg13_lv_nmos[vds] - @n.xdut.xunit2.nsg13_lv_nmos[vdss]
let margin[7] = @n.xdut.xunit1.nsg13_lv_nmos[vds] - @n.xdut.xunit1.nsg13_lv_nmos[vdss]
let margin[8] = @n.xdut.xunit0.nsg13_lv_nmos[vds] - @n.xdut.xunit0.nsg13_lv_nmos[vdss]
let margin[9] = @n.xdut.xunitfixed.nsg13_lv_nmos[vds] - @n.xdut.xunitfixed.nsg13_lv_nmos[vdss]
print margin
let margin_min_mv = 1e3 * vecmin(margin)
print margin_min_mv
print @n.xdut.xpdiode.nsg13_lv_pmos[vds] @n.xdut.xpdiode.nsg13_lv_pmos[vdss]
print @n.xdut.xndiode.nsg13_lv_nmos[vds] @n.xdut.xndiode.nsg13_lv_nmos[vdss]
print @n.xdut.xunit5.nsg13_lv_nmos[vds] @n.xdut.xunit5.nsg13_lv_nmos[vdss] @n.xdut.xunit5.nsg13_lv_nmos[gm]

* every code, for the steps
* The loop's vectors live in the constants plot, because each op makes a new current plot.
setplot const
let idiff = vector(64)
let index = 0
while index < 64
  alterparam code = $&index
  reset
  op
  let const.idiff[index] = 1e6 * (i(vs1n) - i(vs1p))
  let const.index = index + 1
end
setplot const
let step = vector(63)
let index = 0
while index < 63
  let step[index] = idiff[index + 1] - idiff[index]
  let index = index + 1
end
let unit_ua = (idiff[63] - idiff[0]) / 126
let step_min_ua = vecmin(step)
let step_max_ua = vecmax(step)
let dnl_max_lsb = vecmax(abs(step / (2 * unit_ua) - 1))
let idiff_low_ua = idiff[0]
let idiff_high_ua = idiff[63]
print unit_ua step_min_ua step_max_ua dnl_max_lsb idiff_low_ua idiff_high_ua

* load on S1P at 1 GHz
alterparam code = 32
reset
ac lin 1 1g 1g
let c_s1p_ff = -1e15 * imag(i(vs1p)) / (2 * pi * 1e9)
let r_s1p_kohm = -1e-3 / real(i(vs1p))
print c_s1p_ff r_s1p_kohm

* power-down
alterparam code = 32
alterparam en = 0
reset
op
let off_na = -1e9 * (i(vdda) + i(vs1p) + i(vs1n))
let off_vdda_na = -1e9 * i(vdda)
print off_na off_vdda_na
.endc
.end
