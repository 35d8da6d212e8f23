BUDRX eye, PRBS7 at 1.5 Gb/s and 20 uApp, whole receiver from power-down
* the light runs from 1 ns and EN rises at 2 ns; the post judges one PRBS7 period from the first
* whole bit after READY, so the run ends 46 ns (latest READY) and 130 bits after EN
.include $ROOT/benches/receiver.inc
.include $ROOT/benches/stimuli/prbs7.inc

ven en_source 0 pwl(0 0 2n 0 2.05n {vdd})
xlight in 0 prbs7_light ilo=0 ihi=20u tstart=1n

.options method=gear reltol=1e-4
.control
save v(outp) v(outn) v(en) v(ready)
tran 5p 136n 0 10p
wrdata eye.txt v(outp) v(outn) v(en) v(ready)
.endc
.end
