* flat, as extracted: fingers with drain and source either way round, resistor
* segments through unnamed nets, parasitic capacitors and continuation lines
.subckt tia VDDA VSS IN X XR GP1 GPB VCN GLS EN_A
X10 OUT Y VSS VSS sg13_lv_nmos w=8u l=0.13u
X11 VSS Y OUT VSS sg13_lv_nmos w=8u l=0.13u
X12 D3 Y VSS VSS sg13_lv_nmos w=8u l=0.13u
X13 VSS y D3 VSS sg13_lv_nmos
+ w=8u l=0.13u
X14 D3 Y VSS VSS sg13_lv_nmos w=16u l=0.13u
X15 Y X out VSS sg13_lv_nmos w=16u l=0.3u
X16 Y xcore_enb VSS VSS sg13_lv_nmos w=1u l=0.13u
X17 X VCN D3 VSS sg13_lv_nmos w=12u l=0.13u
X18 VSS Y VSS VSS sg13_lv_nmos w=4u l=0.13u
X19 Y GPB VDDA VDDA sg13_lv_pmos w=6.6u l=0.2u
X20 OUT a_12_40# VSS rsil w=0.5u l=42u
X21 a_12_40# a_12_80# VSS rsil w=0.5u l=42u
X22 IN a_12_80# VSS
+ rsil w=0.5u l=42u
X23 VDDA X VSS rsil w=3u l=113u
X30 OUTR YR VSS VSS sg13_lv_nmos w=8u l=0.13u
X31 xreplica_d3 YR VSS VSS sg13_lv_nmos w=8u l=0.13u
X32 VSS YR xreplica_d3 VSS sg13_lv_nmos w=8u l=0.13u
X33 OUTR xreplica_rfmid VSS rsil w=0.5u l=128u
X34 xreplica_rfmid xreplica_INR VSS rsil w=0.5u l=128u
X35 xreplica_INR VSS cap_cmim w=10u l=10u
X36 YR XR OUTR VSS sg13_lv_nmos w=8u l=0.3u
C0 a_12_40# VSS 1.1f
C1 OUT VSS 2.3f
C2 Y VSS 3.1f
C3 xreplica_rfmid VSS 1.2f
.ends tia
