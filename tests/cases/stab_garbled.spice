* flat, cut short before its .ends
.subckt tia VDDA VSS IN X XR GP1 GPB VCN GLS EN_A
X10 OUT Y VSS VSS sg13_lv_nmos w=16u l=0.13u
X20 OUT IN VSS rsil w=0.5u l=128u
