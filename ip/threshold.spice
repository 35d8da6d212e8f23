.subckt threshold VDDA VSS INP INN THP THN FC IBH EN_A

* control complements
xeninvp enb EN_A VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
xeninvn enb EN_A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xfcinvp fcb FC VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
xfcinvn fcb FC VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* local bias
xpdiode IBH IBH VDDA VDDA sg13_lv_pmos w=20u l=0.5u ng=4
xpoff IBH EN_A VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
* 50 uA into the tail diode
xpmirror ndiode IBH VDDA VDDA sg13_lv_pmos w=20u l=0.5u ng=4
xndiode ndiode ndiode VSS VSS sg13_lv_nmos w=10u l=1u ng=5
xnoff ndiode enb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
* about 0.1 uA for the bleed's gate
xpbleed bleed_gate IBH VDDA VDDA sg13_lv_pmos w=0.3u l=4u ng=1
xbleeddiode bleed_gate bleed_gate VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1
xbleedoff bleed_gate enb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* holds
xholdp VDDA VSS INP THP FC ndiode bleed_gate IBH threshold_hold
xholdn VDDA VSS INN THN FC ndiode bleed_gate IBH threshold_hold

.ends threshold

.subckt threshold_hold VDDA VSS IN HOLD FC NGATE BGATE PGATE

* three-stage amplifier, input against hold
* The hold must catch a 3.6 mV step within a bit and droop by 36 uV in seven, so the
* charger's current must swing a thousandfold: about 40 of gain ahead of it.
xina a_n IN tail_a VSS sg13_lv_nmos w=8u l=0.5u ng=4
xfba a_p HOLD tail_a VSS sg13_lv_nmos w=8u l=0.5u ng=4
xtaila tail_a NGATE VSS VSS sg13_lv_nmos w=4u l=1u ng=2
xrla_n VDDA a_n VSS rhigh w=0.5u l=5u
xrla_p VDDA a_p VSS rhigh w=0.5u l=5u

xinb b_n a_p tail_b VSS sg13_lv_nmos w=2u l=0.13u ng=1
xfbb b_p a_n tail_b VSS sg13_lv_nmos w=2u l=0.13u ng=1
xtailb tail_b NGATE VSS VSS sg13_lv_nmos w=4u l=1u ng=2
xrlb_n VDDA b_n VSS rhigh w=0.5u l=5u
xrlb_p VDDA b_p VSS rhigh w=0.5u l=5u

xinc c_n b_p tail_c VSS sg13_lv_nmos w=2u l=0.13u ng=1
xfbc c_p b_n tail_c VSS sg13_lv_nmos w=2u l=0.13u ng=1
xtailc tail_c NGATE VSS VSS sg13_lv_nmos w=8u l=1u ng=4
xrlc_n VDDA c_n VSS rhigh w=0.5u l=10u
xrlc_p VDDA c_p VSS rhigh w=0.5u l=10u
* 10 uA into each load, so that at balance the charger's gate sits about 0.27 V under
* VDDA and the charger nearly off, while a full swing takes it 0.8 V down. With 15 uA
* the holds sat 4 mV under the tops at ss_cold.
xliftc_n c_n PGATE VDDA VDDA sg13_lv_pmos w=4u l=0.5u ng=1
xliftc_p c_p PGATE VDDA VDDA sg13_lv_pmos w=4u l=0.5u ng=1

* charger
* degenerated, so that its current and the loop's crossover stay bounded
xrdeg VDDA charge_source VSS rhigh w=0.5u l=3u
xcharge HOLD c_n charge_source VDDA sg13_lv_pmos w=2u l=0.5u ng=1

* reset while FC is high
* A small sink pulls the hold down against the charger, so the hold follows its input
* during FC and the sink's switch injects its charge away from the hold cap.
xfcsink fc_drain NGATE VSS VSS sg13_lv_nmos w=0.4u l=4u ng=1
xfcswitch HOLD FC fc_drain VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* bleed, under a nanoampere, so the hold droops under 1% of a 2 uApp swing in 7 bits
xbleed HOLD BGATE VSS VSS sg13_lv_nmos w=0.15u l=10u ng=1

* hold
xchold HOLD VSS cap_cmim w=12u l=12u

.ends threshold_hold
