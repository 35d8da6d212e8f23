* hierarchical: the loops' devices inside tia_core and tia_replica
.subckt tia_core VDDA VSS IN X OUT Y D1 D3 GP1 GPB VCN GLS EN_A
xm1 D1 IN VSS VSS sg13_lv_nmos w=96u l=0.13u ng=16
xmc X VCN D1 VSS sg13_lv_nmos w=56u l=0.13u ng=8
xr VDDA X VSS rsil w=3u l=113u
xmf Y X OUT VSS sg13_lv_nmos w=16u l=0.3u ng=4
xib Y GPB VDDA VDDA sg13_lv_pmos w=6.6u l=0.2u ng=2
xm4 OUT Y VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xoy Y enb VSS VSS sg13_lv_nmos w=1u l=0.13u
xdm VSS Y VSS VSS sg13_lv_nmos w=4u l=0.13u
xm3 D3 Y VSS VSS sg13_lv_nmos w=32u l=0.13u ng=8
xm3c X VCN D3 VSS sg13_lv_nmos w=12u l=0.13u ng=4
xrf OUT IN VSS rsil w=0.5u l=128u
.ends tia_core

.subckt tia_replica VDDA VSS XR OUTR YR GP1 GPB VCN GLS EN_A
xcin INR VSS cap_cmim w=10u l=10u
xm1 d1 INR VSS VSS sg13_lv_nmos w=48u l=0.13u ng=8
xmf YR XR OUTR VSS sg13_lv_nmos w=8u l=0.3u ng=2
xm4 OUTR YR VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2
xm3 d3 YR VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xm3c XR VCN d3 VSS sg13_lv_nmos w=6u l=0.13u ng=2
xrfa OUTR rfmid VSS rsil w=0.5u l=128u
xrfb rfmid INR VSS rsil w=0.5u l=128u
.ends tia_replica

.subckt tia VDDA VSS IN X XR GP1 GPB VCN GLS EN_A
xcore VDDA VSS IN X OUT Y D1 D3 GP1 GPB VCN GLS EN_A tia_core
xreplica VDDA VSS XR OUTR YR GP1 GPB VCN GLS EN_A tia_replica
cw_out OUT VSS 5f
.ends tia
