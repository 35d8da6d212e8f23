.subckt bias VDDA VSS IREF EN_A FC ITIA IREP IBUF

* control
* minimum size, they drive switch gates only
xinvp enb EN_A VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
xinvn enb EN_A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xfcinvp fcb FC VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
xfcinvn fcb FC VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* reference branch
* The reference runs on IREF in power-down too, so its gate and cascode lines stay
* at their bias and need no charging at wake. Each sink is cut by its drain switch.
* 3.6 kOhm, 0.18 V at 50 uA gives the reference diode its drain headroom
xrref IREF gate VSS rsil w=0.5u l=260u
* short and narrow, a small load on the cascode line, which settles through about 5 kOhm
xmcref gate IREF source_ref VSS sg13_lv_nmos w=4u l=0.3u ng=1
* 5 uA/um, gm/Id near 13
xmref source_ref gate VSS VSS sg13_lv_nmos w=10u l=0.5u ng=2

* boost lines
* The extra units' gates follow the reference in power-down and while FC is high.
* The gate line's FC switch opens early in FC's fall, ahead of the units' own drain
* switches, and each FC switch carries a half-size dummy against its channel charge.
xgbfc gate FC gate_boost VSS sg13_lv_nmos w=4u l=0.13u ng=1
xgbdummy gate fcb gate VSS sg13_lv_nmos w=2u l=0.13u ng=1
xgbpd gate enb gate_boost VSS sg13_lv_nmos w=1u l=0.13u ng=1
* pmos, the cascode line is too high for an nmos at low supply
xcbfc IREF fcb cascode_boost VDDA sg13_lv_pmos w=4u l=0.13u ng=1
xcbdummy IREF FC IREF VDDA sg13_lv_pmos w=2u l=0.13u ng=1
xcbpd IREF EN_A cascode_boost VDDA sg13_lv_pmos w=1u l=0.13u ng=1

* sink units
* Every unit is a copy of the reference diode and cascode under a drain switch of
* two stacked devices, which keeps the off-state leakage near 4 nA a unit at ff_hot.
xutia VSS gate IREF EN_A ITIA bias_unit
xurep VSS gate IREF EN_A IREP bias_unit
xubuf VSS gate IREF EN_A IBUF bias_unit

* extra sink units, three a line while FC is high
xbtia1 VSS gate_boost cascode_boost FC ITIA bias_unit
xbtia2 VSS gate_boost cascode_boost FC ITIA bias_unit
xbtia3 VSS gate_boost cascode_boost FC ITIA bias_unit
xbrep1 VSS gate_boost cascode_boost FC IREP bias_unit
xbrep2 VSS gate_boost cascode_boost FC IREP bias_unit
xbrep3 VSS gate_boost cascode_boost FC IREP bias_unit
xbbuf1 VSS gate_boost cascode_boost FC IBUF bias_unit
xbbuf2 VSS gate_boost cascode_boost FC IBUF bias_unit
xbbuf3 VSS gate_boost cascode_boost FC IBUF bias_unit

.ends bias

.subckt bias_unit VSS GATE CASCODE SWITCH LINE
xmirror source GATE VSS VSS sg13_lv_nmos w=10u l=0.5u ng=2
xcascode drain CASCODE source VSS sg13_lv_nmos w=4u l=0.3u ng=1
xswitch1 middle SWITCH drain VSS sg13_lv_nmos w=4u l=0.13u ng=1
xswitch2 LINE SWITCH middle VSS sg13_lv_nmos w=4u l=0.13u ng=1
.ends bias_unit
