.subckt budrx_analog VDDA VSS IN IREF EN_A FC OUTP OUTN GATE CASCODE
xbias VDDA VSS IREF EN_A itia irep ibuf GATE CASCODE bias
xtia_bias VDDA VSS itia irep EN_A FC xt gp1 gpb vcn gls tia_bias
xtia VDDA VSS IN x xr gp1 gpb vcn gls EN_A xt tia
xbuffer VDDA VSS x xr OUTP OUTN ibuf EN_A FC buffer

* wire loads between blocks
* x and xr: 40 um of metal2 from the tia to the buffer, 0.1 fF/um
cw_x x VSS 4f
cw_xr xr VSS 4f
* bias lines: 150 um each across the macro
cw_itia itia VSS 15f
cw_irep irep VSS 15f
cw_ibuf ibuf VSS 15f
* tia gate lines: 100 um from the local bias to the tia's edge
cw_gp1 gp1 VSS 10f
cw_gpb gpb VSS 10f
cw_vcn vcn VSS 10f
cw_gls gls VSS 10f
cw_xt xt VSS 10f
* outputs: 30 um to the macro edge
cw_outp OUTP VSS 3f
cw_outn OUTN VSS 3f
* control lines: 200 um from the sequencer
cw_en_a EN_A VSS 20f
cw_fc FC VSS 20f
.ends budrx_analog

.subckt budrx VDDA VDDD VSS IN IREF EN CLK READY OUTP OUTN
xsequencer VDDD VSS CLK EN en_a fc READY sequencer
xanalog VDDA VSS IN IREF en_a fc OUTP OUTN gate cascode budrx_analog
.ends budrx
