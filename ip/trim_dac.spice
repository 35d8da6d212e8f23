.subckt trim_dac VDDA VSS S1P S1N T5 T4 T3 T2 T1 T0 IBT EN_A

* control complements
xeninvp enb EN_A VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
xeninvn enb EN_A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xinvp5 t5b T5 VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
xinvn5 t5b T5 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xinvp4 t4b T4 VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
xinvn4 t4b T4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xinvp3 t3b T3 VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
xinvn3 t3b T3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xinvp2 t2b T2 VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
xinvn2 t2b T2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xinvp1 t1b T1 VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
xinvn1 t1b T1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xinvp0 t0b T0 VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
xinvn0 t0b T0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* local bias
* 50 uA in 24 fingers of 1 um length, long for the mirror's match over supply and wide
* so that IBT sits 0.43 to 0.57 V under VDDA, room for the lane's bias unit
xpdiode IBT IBT VDDA VDDA sg13_lv_pmos w=39.6u l=1u ng=24
* pulls the pmos gates to VDDA in power-down
xpoff IBT EN_A VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
* three fingers of the diode's 24, about 6.8 uA at tt, for a step near 1.2 mV at the
* limiter's input against stage 1's 0.53 mS
xpmirror unit_gate IBT VDDA VDDA sg13_lv_pmos w=4.95u l=1u ng=3
* Twenty unit fingers, so a unit is a fixed fraction of a lane bias unit like the tail
* of stage 1, and the step follows stage 1's gm as far as the tail sets it.
xndiode unit_gate unit_gate VSS VSS sg13_lv_nmos w=10u l=4u ng=20
* holds the units off in power-down
xnoff unit_gate enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* binary units
* 0.5 um by 4 um fingers, about 0.34 uA each at tt
xunit5 drain5 unit_gate VSS VSS sg13_lv_nmos w=16u l=4u ng=32
xunit4 drain4 unit_gate VSS VSS sg13_lv_nmos w=8u l=4u ng=16
xunit3 drain3 unit_gate VSS VSS sg13_lv_nmos w=4u l=4u ng=8
xunit2 drain2 unit_gate VSS VSS sg13_lv_nmos w=2u l=4u ng=4
xunit1 drain1 unit_gate VSS VSS sg13_lv_nmos w=1u l=4u ng=2
xunit0 drain0 unit_gate VSS VSS sg13_lv_nmos w=0.5u l=4u ng=1
* The fixed unit on S1N makes I_P - I_N = 2 (code - 32), exactly zero at 100000.
xunitfixed drainfixed unit_gate VSS VSS sg13_lv_nmos w=0.5u l=4u ng=1

* steering switches
* Widths follow the weights, so every unit's drain sits at the same level and the
* units' channel-length modulation cancels between the halves at 100000.
xsp5 S1P T5 drain5 VSS sg13_lv_nmos w=16u l=0.13u ng=4
xsn5 S1N t5b drain5 VSS sg13_lv_nmos w=16u l=0.13u ng=4
xsp4 S1P T4 drain4 VSS sg13_lv_nmos w=8u l=0.13u ng=2
xsn4 S1N t4b drain4 VSS sg13_lv_nmos w=8u l=0.13u ng=2
xsp3 S1P T3 drain3 VSS sg13_lv_nmos w=4u l=0.13u ng=1
xsn3 S1N t3b drain3 VSS sg13_lv_nmos w=4u l=0.13u ng=1
xsp2 S1P T2 drain2 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xsn2 S1N t2b drain2 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xsp1 S1P T1 drain1 VSS sg13_lv_nmos w=1u l=0.13u ng=1
xsn1 S1N t1b drain1 VSS sg13_lv_nmos w=1u l=0.13u ng=1
xsp0 S1P T0 drain0 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xsn0 S1N t0b drain0 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* matches the steering switches' drop
xsnfixed S1N EN_A drainfixed VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

.ends trim_dac
