BUDRX supply rejection, ac on VDDA through its feed, then the photocurrent alone
.include $ROOT/benches/frontend.inc

iin 0 in dc 0 ac 0

.control
save v(outp) v(outn)
alter @vdda_source[acmag] = 1
ac dec 50 1meg 10g
wrdata psrr_supply.txt v(outp)-v(outn)
alter @vdda_source[acmag] = 0
alter @iin[acmag] = 1
ac dec 50 1meg 10g
wrdata psrr_input.txt v(outp)-v(outn)
.endc
.end
