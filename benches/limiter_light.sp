BUDRX lane with the limiter, 20 uApp PRBS7 over 50 uA of steady light, from power-down
.param ipp=20u steady=50u
.include $ROOT/benches/limiter.inc
.end
