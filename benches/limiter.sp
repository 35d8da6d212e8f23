BUDRX lane with the limiter, from power-down to PRBS7 at 1.5 Gb/s
* the light runs from 1 ns and EN rises at 2 ns; the post samples DOUTP - DOUTN at the
* centre of the eye from the first whole bit after READY over one PRBS7 period, so the
* run ends 130 bits after the latest READY
.param ipp=2u steady=0
.include $ROOT/benches/limiter.inc
.end
