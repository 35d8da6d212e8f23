* flat, with the core's mirror device M3 left out
.subckt tia VDDA VSS IN X XR GP1 GPB VCN GLS EN_A
X10 OUT Y VSS VSS sg13_lv_nmos w=16u l=0.13u
X15 Y X OUT VSS sg13_lv_nmos w=16u l=0.3u
X17 X VCN D3 VSS sg13_lv_nmos w=12u l=0.13u
X20 OUT IN VSS rsil w=0.5u l=128u
C2 Y VSS 3.1f
.ends tia
