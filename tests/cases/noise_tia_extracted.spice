* the same cell flat, as extracted: renumbered fingers, drain and source either way
* round, resistor chains through unnamed nets, parasitic and coupling capacitors
.subckt tia VDDA VSS IN X XR GP1 GLS EN_A
X0 xcore_enb EN_A VDDA VDDA sg13_lv_pmos w=1u l=0.13u
X1 d1 IN VSS VSS sg13_lv_nmos w=48u l=0.13u
X2 VSS IN d1 VSS sg13_lv_nmos w=48u l=0.13u
X3 X GP1 d1 VSS sg13_lv_nmos
+ w=56u l=0.13u
X4 VDDA net_12_40 VSS rsil w=3u l=20u
X5 net_12_40 X VSS rsil w=3u l=20u
X6 X GP1 VDDA VDDA sg13_lv_pmos w=92.4u l=0.2u
X7 sls GLS IN VDDA sg13_lv_pmos w=32u l=0.2u
X8 VDDA sls VSS rsil w=1u l=18u
X9 X xcore_enb VSS VSS sg13_lv_nmos w=1u l=0.13u
X56 xreplica_enb EN_A VDDA VDDA sg13_lv_pmos w=1u l=0.13u
X57 xreplica_inr VSS cap_cmim w=10u l=10u
X58 xreplica_d1 xreplica_inr VSS VSS sg13_lv_nmos w=48u l=0.13u
X59 XR GP1 xreplica_d1 VSS sg13_lv_nmos w=28u l=0.13u
X60 net_80_26 XR VSS rsil w=1.5u l=40u
X61 VDDA net_80_26 VSS rsil w=1.5u l=0.5u
X62 xreplica_sls GLS xreplica_inr VDDA sg13_lv_pmos w=16u l=0.2u
X63 VDDA xreplica_sls VSS rsil w=0.5u l=18u
X64 VSS xreplica_enb XR VSS sg13_lv_nmos w=1u l=0.13u
C0 X XR 0.5f
C1 net_12_40 VSS 1.1f
C2 xreplica_d1 d1 0.2f
.ends tia
