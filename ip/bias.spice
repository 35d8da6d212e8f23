.subckt bias VDDA VSS IREF EN_A FC ITIA IREP IBUF

* control
* minimum size, it drives switch gates only
xinvp enb EN_A VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
xinvn enb EN_A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* reference branch
* The reference runs on IREF in power-down too, so its gate and cascode lines stay
* at their bias and need no charging at wake. Each sink is cut by its drain switch.
* 3.6 kOhm, 0.18 V at 50 uA gives the reference diode its drain headroom
xrref IREF gate VSS rsil w=0.5u l=260u
* short and narrow, a small load on the cascode line, which settles through about 5 kOhm
xmcref gate IREF source_ref VSS sg13_lv_nmos w=4u l=0.3u ng=1
* 5 uA/um, gm/Id near 13
xmref source_ref gate VSS VSS sg13_lv_nmos w=10u l=0.5u ng=2

* sink units
* Every unit is a copy of the reference diode and cascode under a drain switch of
* two stacked devices, which keeps the off-state leakage near 4 nA a unit at ff_hot.
* Four units a line, 200 uA, for a stiff local diode in each block. The lines run at
* this current whenever EN_A is high, because a boost that stops when FC falls cannot
* stop at exactly the instant that the receiving diode's extra units do, and the
* difference kicked the gate trees by 20 to 60 mV.
xutia1 VSS gate IREF EN_A ITIA bias_unit
xutia2 VSS gate IREF EN_A ITIA bias_unit
xutia3 VSS gate IREF EN_A ITIA bias_unit
xutia4 VSS gate IREF EN_A ITIA bias_unit
xurep1 VSS gate IREF EN_A IREP bias_unit
xurep2 VSS gate IREF EN_A IREP bias_unit
xurep3 VSS gate IREF EN_A IREP bias_unit
xurep4 VSS gate IREF EN_A IREP bias_unit
xubuf1 VSS gate IREF EN_A IBUF bias_unit
xubuf2 VSS gate IREF EN_A IBUF bias_unit
xubuf3 VSS gate IREF EN_A IBUF bias_unit
xubuf4 VSS gate IREF EN_A IBUF bias_unit

.ends bias

.subckt bias_unit VSS GATE CASCODE SWITCH LINE
xmirror source GATE VSS VSS sg13_lv_nmos w=10u l=0.5u ng=2
xcascode drain CASCODE source VSS sg13_lv_nmos w=4u l=0.3u ng=1
xswitch1 middle SWITCH drain VSS sg13_lv_nmos w=4u l=0.13u ng=1
xswitch2 LINE SWITCH middle VSS sg13_lv_nmos w=4u l=0.13u ng=1
.ends bias_unit
