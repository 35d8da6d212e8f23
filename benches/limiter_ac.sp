BUDRX limiter small-signal gain, bandwidth, input capacitance and supply current
.include $ROOT/ip/limiter.spice
.param cm={vdd - 0.19}

vdda vdda 0 {vdd}
ven en_a 0 {vdd}
vinp inp 0 dc {cm} ac 0.5
vinn inn 0 dc {cm} ac -0.5
vthp thp 0 {cm}
vthn thn 0 {cm}
ibias ibl 0 200u
* trim DAC at mid code
itrimp s1p 0 20u
itrimn s1n 0 20u
xdut vdda 0 inp inn thp thn s1p s1n doutp doutn ibl en_a limiter
coutp doutp 0 50f
coutn doutn 0 50f

.control
save doutp doutn vinp#branch vthp#branch vdda#branch
op
let lim_idd_ma = -1e3 * vdda#branch
print lim_idd_ma
ac dec 50 1meg 20g
let gain = db(v(doutp) - v(doutn))
meas ac lim_gain_db find gain at=10meg
meas ac gain_peak max gain
let edge = lim_gain_db - 3
meas ac bw when gain=edge fall=last
let lim_bw_ghz = bw / 1e9
let lim_peaking_db = gain_peak - lim_gain_db
let icin = imag(vinp#branch)
meas ac cin_p find icin at=1g
let lim_cin_ff = -1e15 * cin_p / (0.5 * 2 * pi * 1e9)
print lim_bw_ghz lim_peaking_db lim_cin_ff

* threshold inputs driven alone
alter vinp ac=0
alter vinn ac=0
alter vthp ac=0.5
alter vthn ac=-0.5
ac lin 1 1g 1g
let icth = imag(vthp#branch)
let lim_cth_ff = -1e15 * icth / (0.5 * 2 * pi * 1e9)
print lim_cth_ff
.endc
.end
