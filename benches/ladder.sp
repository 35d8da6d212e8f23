BUDRX DC ladder of the core and the buffer's tail, no light
.include $ROOT/benches/frontend.inc

.control
op
let in_v = v(in)
let out_v = v(xfrontend.xtia.out)
let x_v = v(xfrontend.x)
let y_v = v(xfrontend.xtia.y)
let xr_v = v(xfrontend.xr)
let outr_v = v(xfrontend.xtia.outr)
let m1_drain_v = v(xfrontend.xtia.d1)
let m3_drain_v = v(xfrontend.xtia.d3)
let tail_v = v(xfrontend.xbuffer.tail)
let vls_v = v(xfrontend.xtia_bias.vls)
print in_v out_v x_v y_v xr_v outr_v m1_drain_v m3_drain_v tail_v vls_v
.endc
.end
