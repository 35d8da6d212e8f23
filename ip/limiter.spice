.subckt limiter VDDA VSS INP INN THP THN S1P S1N DOUTP DOUTN IBL EN_A

* control complement
xeninvp enb EN_A VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
xeninvn enb EN_A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* local bias
* 200 uA at 7.5 uA/um like the buffer's diode
xpdiode IBL IBL VDDA VDDA sg13_lv_pmos w=26.4u l=0.2u ng=8
xpoff IBL EN_A VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
* a quarter of the diode, 50 uA into the tail diode
xpmirror mirror IBL VDDA VDDA sg13_lv_pmos w=6.6u l=0.2u ng=2
xpmswitch tail_gate enb mirror VDDA sg13_lv_pmos w=4u l=0.13u ng=1
* half of one stage 1 tail
xndiode tail_gate tail_gate foot_s1 VSS sg13_lv_nmos w=24u l=2u ng=4
xtailoff tail_gate enb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* stage 1, main pair
* Both pairs are large for offset and degenerated for the DC range. Gm1, the
* differential drain current over INP - INN, is 0.53 mS at tt, 0.39 mS at ss_hot and
* 0.66 mS at ff_cold, and 0.47 mS at tt with 250 mV of DC on both pairs.
xmainp S1N INP main_p VSS sg13_lv_nmos w=24u l=0.4u ng=6
xmainn S1P INN main_n VSS sg13_lv_nmos w=24u l=0.4u ng=6
* 2 kOhm, which holds the pair's Gm within 15 percent over 250 mV
xrmain main_p main_n VSS rsil w=0.5u l=143u
* 100 uA each. Large, because the degeneration refers their mismatch to the input.
xtmainp main_p tail_gate foot_s1 VSS sg13_lv_nmos w=48u l=2u ng=8
xtmainn main_n tail_gate foot_s1 VSS sg13_lv_nmos w=48u l=2u ng=8

* stage 1, threshold pair
xthrp S1P THP thr_p VSS sg13_lv_nmos w=24u l=0.4u ng=6
xthrn S1N THN thr_n VSS sg13_lv_nmos w=24u l=0.4u ng=6
xrthr thr_p thr_n VSS rsil w=0.5u l=143u
xtthrp thr_p tail_gate foot_s1 VSS sg13_lv_nmos w=48u l=2u ng=8
xtthrn thr_n tail_gate foot_s1 VSS sg13_lv_nmos w=48u l=2u ng=8

* footers
* Every tail and its diode sit on a footer that EN_A opens, because the tails alone
* leak 8.5 uA at ff_hot in power-down.
xfoots1 foot_s1 EN_A VSS VSS sg13_lv_nmos w=40u l=0.13u ng=8
xfootgain foot_gain EN_A VSS VSS sg13_lv_nmos w=120u l=0.13u ng=24

* stage 1 loads
* 1 kOhm. Each load carries 200 uA of the pairs and half of the trim's 40 uA.
xload1p VDDA S1P VSS rsil w=0.5u l=71.4u
xload1n VDDA S1N VSS rsil w=0.5u l=71.4u


* gain bias
* The gain stages' tails follow a constant-gm cell on an rsil rather than IBL, which
* cuts the chain's gain spread over corners from 25 dB to about 10 dB. The small IBL
* mirror starts the cell and stops it in power-down.
xbstart gm_ref IBL start VDDA sg13_lv_pmos w=1u l=1u ng=1
xbsswitch start enb VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
xbref gm_ref gm_ref VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
xbwide gm_top gm_ref gm_source VSS sg13_lv_nmos w=8u l=0.13u ng=4
xrgm gm_source VSS VSS rsil w=0.5u l=200u
xbpdiode gm_top gm_top VDDA VDDA sg13_lv_pmos w=4u l=0.5u ng=2
xbpmirror gm_ref gm_top VDDA VDDA sg13_lv_pmos w=4u l=0.5u ng=2
xbpoff gm_top EN_A VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
xbnoff gm_ref enb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
* 35 uA at tt into the gain tails' diode
xbpcopy gain_gate gm_top VDDA VDDA sg13_lv_pmos w=4u l=0.5u ng=2
xgdiode gain_gate gain_gate foot_gain VSS sg13_lv_nmos w=4u l=0.5u ng=2
xgoff gain_gate enb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* gain stages
xgain1 VDDA VSS S1P S1N a1p a1n gain_gate foot_gain limiter_stage
xgain2 VDDA VSS a1p a1n a2p a2n gain_gate foot_gain limiter_stage
xgain3 VDDA VSS a2p a2n a3p a3n gain_gate foot_gain limiter_stage
xgain4 VDDA VSS a3p a3n a4p a4n gain_gate foot_gain limiter_stage
xgain5 VDDA VSS a4p a4n a5p a5n gain_gate foot_gain limiter_stage

* output stage
* three gain tails, lower loads for the 50 fF outputs
xoutp DOUTN a5p out_tail VSS sg13_lv_nmos w=16u l=0.2u ng=4
xoutn DOUTP a5n out_tail VSS sg13_lv_nmos w=16u l=0.2u ng=4
xouttail out_tail gain_gate foot_gain VSS sg13_lv_nmos w=96u l=0.5u ng=48
xloadop VDDA DOUTP VSS rsil w=1u l=121u
xloadon VDDA DOUTN VSS rsil w=1u l=121u
xcoutp a5p DOUTP cap_cmim w=2.8u l=2.8u
xcoutn a5n DOUTN cap_cmim w=2.8u l=2.8u

.ends limiter

.subckt limiter_stage VDDA VSS INP INN OUTP OUTN GATE FOOT
xinp OUTN INP tail VSS sg13_lv_nmos w=6u l=0.2u ng=2
xinn OUTP INN tail VSS sg13_lv_nmos w=6u l=0.2u ng=2
xtail tail GATE FOOT VSS sg13_lv_nmos w=32u l=0.5u ng=16
xloadp VDDA OUTP VSS rsil w=0.5u l=214u
xloadn VDDA OUTN VSS rsil w=0.5u l=214u
* Neutralization. 10 fF is well above the pair's 3 fF of overlap, so it also cancels
* part of the next stage's input. At 15 fF the chain peaks by 17 dB at tt, so keep
* it at this size.
xcp INP OUTP cap_cmim w=2.6u l=2.6u
xcn INN OUTN cap_cmim w=2.6u l=2.6u
.ends limiter_stage
