* flat, with a gate on the node between the two segments of RF, so that they are no series chain
.subckt tia VDDA VSS IN X XR GP1 GPB VCN GLS EN_A
X20 OUT a_12_40# VSS rsil w=0.5u l=64u
X21 a_12_40# IN VSS rsil w=0.5u l=64u
X40 VSS a_12_40# VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends tia
