BUDRX decision threshold, two top holds on a PRBS7 input at 1.5 Gb/s
.include $ROOT/ip/threshold.spice
.include $ROOT/benches/stimuli/prbs7.inc

* amp is the differential swing, light a steady differential shift; the data start so that
* FC falls in the middle of the run of six zeros
.param amp=7.2m light=0 en=1 tstart=13.667n tfc=20n

* common mode of the front end at the corner
bvcm vcm 0 v={vdd} < 1.15 ? (temper < 50 ? 0.906 : 0.834) : ({vdd} > 1.25 ? (temper < 50 ? 1.156 : 1.094) : 1.011)

* data as a voltage across 1 Ohm
xdata data 0 prbs7_light ilo=0 ihi={amp} tstart={tstart}
rdata data 0 1

bsrcp srcp 0 v=v(vcm) + ({light} + v(data)) / 2
bsrcn srcn 0 v=v(vcm) - ({light} + v(data)) / 2
vacp srcp acp dc 0 ac 1
rinp acp inp 360
rinn srcn inn 360

vdda_source vdda 0 {vdd}
ven en_a 0 {vdd*en}
vfc fc 0 dc 0 pwl(0 {vdd} {tfc} {vdd} {tfc+50p} 0)
ibias ibh 0 {50u*en}
cthp thp 0 15f
cthn thn 0 15f

xdut vdda 0 inp inn thp thn fc ibh en_a threshold

.options method=gear reltol=1e-4
.control
op
let th_idd_op_ma = -1e3 * i(vdda_source)
let th_idd_op_ua = -1e6 * i(vdda_source)
print th_idd_op_ua
print th_idd_op_ma
let thp_op_mv = 1e3 * (v(thp) - v(inp))
let thn_op_mv = 1e3 * (v(thn) - v(inn))
print thp_op_mv thn_op_mv
let th_offset_mv = 1e3 * (v(thp) - v(thn) - (v(inp) - v(inn)))
print th_offset_mv
ac lin 1 750e6 750e6
let th_cin_ff = 1e15 * abs(imag(i(vacp) / v(inp))) / (2 * pi * 750e6)
print th_cin_ff
save v(thp) v(thn) v(srcp) v(srcn) v(fc) i(vdda_source) v(xdut.xholdp.c_n) v(xdut.xholdn.c_n)
tran 5p 120n 0 10p
wrdata threshold.txt v(thp) v(thn) v(srcp) v(srcn) v(fc) i(vdda_source) v(xdut.xholdp.c_n) v(xdut.xholdp.c_n) v(xdut.xholdn.c_n) v(xdut.xholdn.c_n)
.endc
.end
