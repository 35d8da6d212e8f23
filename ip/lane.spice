.subckt lane_analog VDDA VSS IN IREF EN_A FC OUTP OUTN T5 T4 T3 T2 T1 T0 DOUTP DOUTN
xfrontend VDDA VSS IN IREF EN_A FC OUTP OUTN gate cascode budrx_analog

* supply branch of the limiter's blocks
* A zero-volt source stands for the strap, so that the benches read the limiter's
* current apart from the front end's.
vlimiter_supply VDDA vdda_limiter 0

* the limiter's own bias units
* Copies of the front end's units on the shared reference lines, each switched by
* the lane's EN_A, so that the limiter's lines never pass through the front end's.
xulimiter1 VSS gate cascode EN_A ilimiter bias_unit
xulimiter2 VSS gate cascode EN_A ilimiter bias_unit
xulimiter3 VSS gate cascode EN_A ilimiter bias_unit
xulimiter4 VSS gate cascode EN_A ilimiter bias_unit
xuthreshold VSS gate cascode EN_A ithreshold bias_unit
xutrim VSS gate cascode EN_A itrim bias_unit

xthreshold vdda_limiter VSS OUTP OUTN thp thn FC ithreshold EN_A threshold
xtrim vdda_limiter VSS s1p s1n T5 T4 T3 T2 T1 T0 itrim EN_A trim_dac
xlimiter vdda_limiter VSS OUTP OUTN thp thn s1p s1n DOUTP DOUTN ilimiter EN_A limiter

* wire loads
* reference lines: 100 um from the front end's bias block
cw_gate gate VSS 10f
cw_cascode cascode VSS 10f
* limiter bias lines: 100 um each
cw_ilimiter ilimiter VSS 10f
cw_ithreshold ithreshold VSS 10f
cw_itrim itrim VSS 10f
* holds to the first stage: 20 um
cw_thp thp VSS 2f
cw_thn thn VSS 2f
* control lines: 100 um more from the front end's
cw_en_a EN_A VSS 10f
cw_fc FC VSS 10f
* outputs: 30 um to the macro edge
cw_doutp DOUTP VSS 3f
cw_doutn DOUTN VSS 3f
.ends lane_analog

.subckt lane VDDA VDDD VSS IN IREF EN CLK READY OUTP OUTN T5 T4 T3 T2 T1 T0 DOUTP DOUTN
xsequencer VDDD VSS CLK EN en_a fc READY sequencer
xanalog VDDA VSS IN IREF en_a fc OUTP OUTN T5 T4 T3 T2 T1 T0 DOUTP DOUTN lane_analog
.ends lane
