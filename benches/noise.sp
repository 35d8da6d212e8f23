BUDRX input noise of the core and of the whole front end, from .noise
.include $ROOT/benches/frontend.inc

iin 0 in dc 0 ac 1

.control
noise v(xfrontend.x) iin dec 50 1meg 10g
setplot noise1
wrdata noise.txt inoise_spectrum

* each device's part of the output noise over the averaging band
* a dec sweep, because ngspice's sum over a lin sweep came out nan for one device's
* correlated gate noise at ss_hot; the two agree to 1e-5 where both are finite
noise v(xfrontend.x) iin dec 100 10meg 1g 1
setplot noise4
print all > noise_shares.txt

* the differential output, where the replica's noise is counted too
noise v(outp,outn) iin dec 50 1meg 10g
setplot noise5
wrdata noise_output.txt inoise_spectrum

* each device's part of the output noise over the averaging band
noise v(outp,outn) iin dec 100 10meg 1g 1
setplot noise8
print all > noise_output_shares.txt
.endc
.end
