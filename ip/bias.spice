.subckt bias VDDA VSS IREF EN_A ITIA IREP IBUF GATE CASCODE

* reference
* The reference runs on IREF in power-down too, so its gate and cascode lines stay
* at their bias and need no charging at wake. IREF splits a ninth into the gate
* diode through two rsils and the rest into the mirror through its cascode, whose
* gate is the tap between the rsils and whose drain is the IREF pin itself, so every
* device of the reference sits in saturation. A cascode whose drain is the mirror's
* gate cannot, because the kit's saturation voltage leaves less than a VGS for two
* devices at ff_hot.
* 5.6 uA, one finger of the mirror. A small share, because its drain sits higher
* than the mirror's and the share moves with the corner.
xmgate gate gate VSS VSS sg13_lv_nmos w=1u l=0.2u ng=1
* the drop to the cascode gate sets the mirrors' drains
xrcascode cascode gate VSS rsil w=0.5u l=1300u
* the drop above it keeps the reference's cascode in saturation
xrdrain IREF cascode VSS rsil w=0.5u l=400u
* 44 uA, eight fingers of the unit's nine
xmref source_ref gate VSS VSS sg13_lv_nmos w=7.8u l=0.2u ng=8
* eight ninths of the unit's cascode
xmcref IREF cascode source_ref VSS sg13_lv_nmos w=48u l=0.25u ng=24

* sink units
* Every unit is a copy of the reference under a drain switch of two stacked
* devices, which keeps the off-state leakage low at ff_hot (0.3 uA for the whole
* receiver at ss_hot in the wake bench). Four units a line, 200 uA,
* for a stiff local diode in each block. The lines run at this current whenever EN_A
* is high, because a boost that stops when FC falls cannot stop at exactly the
* instant that the receiving diode's extra units do, and the difference kicked the
* gate trees by 20 to 60 mV.
xutia1 VSS gate cascode EN_A ITIA bias_unit
xutia2 VSS gate cascode EN_A ITIA bias_unit
xutia3 VSS gate cascode EN_A ITIA bias_unit
xutia4 VSS gate cascode EN_A ITIA bias_unit
xurep1 VSS gate cascode EN_A IREP bias_unit
xurep2 VSS gate cascode EN_A IREP bias_unit
xurep3 VSS gate cascode EN_A IREP bias_unit
xurep4 VSS gate cascode EN_A IREP bias_unit
xubuf1 VSS gate cascode EN_A IBUF bias_unit
xubuf2 VSS gate cascode EN_A IBUF bias_unit
xubuf3 VSS gate cascode EN_A IBUF bias_unit
xubuf4 VSS gate cascode EN_A IBUF bias_unit

.ends bias

.subckt bias_unit VSS GATE CASCODE SWITCH LINE
* 50 uA at 5.6 uA/um. L = 0.2 um for its lower saturation voltage, because the stack
* under the tia's diode has 0.48 V at ss_hot.
xmirror source GATE VSS VSS sg13_lv_nmos w=9u l=0.2u ng=9
* 0.9 uA/um, for a saturation voltage of 0.14 V at ss_hot. No wider and no longer,
* because its channel charge kicks the shared cascode line at wake.
xcascode drain CASCODE source VSS sg13_lv_nmos w=54u l=0.25u ng=27
* 60 um each, so the pair drops under 10 mV
xswitch1 middle SWITCH drain VSS sg13_lv_nmos w=60u l=0.13u ng=6
xswitch2 LINE SWITCH middle VSS sg13_lv_nmos w=60u l=0.13u ng=6
.ends bias_unit
