* supplies through their feed resistance
vdda_source vdda_feed 0 {vdd}
rdda_feed vdda_feed vdda 0.5
vddd_source vddd_feed 0 {vdd}
rddd_feed vddd_feed vddd 0.5

* reference current, on its own supply and so outside the power figures
iref 0 iref_pin 50u
rref iref_pin 0 100Meg

* 100 MHz clock, running in power-down too
vclk_source clk_source 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
rclk clk_source clk 100

* enable through a driver resistance
ren en_source en 100

* trim register, offset binary
.param trim=32
vt5 t5 0 {vdd*floor(trim/32)}
vt4 t4 0 {vdd*(floor(trim/16)-2*floor(trim/32))}
vt3 t3 0 {vdd*(floor(trim/8)-2*floor(trim/16))}
vt2 t2 0 {vdd*(floor(trim/4)-2*floor(trim/8))}
vt1 t1 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
vt0 t0 0 {vdd*(trim-2*floor(trim/2))}

* photodiode
cpd in 0 300f

* sampler and logic loads
cdoutp doutp 0 50f
cdoutn doutn 0 50f
cready ready 0 10f

.include $ROOT/ip/budrx.spice
.include $ROOT/ip/lane.spice
xlane vdda vddd 0 in iref_pin en clk ready outp outn t5 t4 t3 t2 t1 t0 doutp doutn lane
