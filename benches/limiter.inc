.include $ROOT/benches/lane.inc
.include $ROOT/benches/stimuli/prbs7.inc

ven en_source 0 pwl(0 0 2n 0 2.05n {vdd})
xlight in 0 prbs7_light ilo={steady} ihi={steady+ipp} tstart=1n

.options method=gear reltol=1e-4
.control
save v(doutp) v(doutn) v(outp) v(outn) v(en) v(ready) v.xlane.xanalog.vlimiter_supply#branch v(xlane.xanalog.thp) v(xlane.xanalog.thn)
tran 5p 137n 0 10p
wrdata limiter.txt v(doutp) v(doutn) v(outp) v(outn) v(en) v(ready) v.xlane.xanalog.vlimiter_supply#branch v(xlane.xanalog.thp) v(xlane.xanalog.thn)
.endc
