* core and replica as subcircuits: the replica's input is inside the cell, both share
* the gate lines and the enable, and a capacitor couples X to XR
.subckt core VDDA VSS IN X GP1 GLS EN_A
xinv enb EN_A VDDA VDDA sg13_lv_pmos w=1u l=0.13u
xm1 d1 IN VSS VSS sg13_lv_nmos w=96u l=0.13u
xmc X GP1 d1 VSS sg13_lv_nmos w=56u l=0.13u
xr1 VDDA r1 VSS rsil w=3u l=20u
xr2 r1 X VSS rsil w=3u l=20u
xi1 X GP1 VDDA VDDA sg13_lv_pmos w=92.4u l=0.2u
xils IN GLS sls VDDA sg13_lv_pmos w=32u l=0.2u
xrls sls VDDA VSS rsil w=1u l=18u
xoy X enb VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends core
.subckt replica VDDA VSS XR GP1 GLS EN_A
xinv enb EN_A VDDA VDDA sg13_lv_pmos w=1u l=0.13u
xcin INR VSS cap_cmim w=10u l=10u
xm1 d1 INR VSS VSS sg13_lv_nmos w=48u l=0.13u
xmc XR GP1 d1 VSS sg13_lv_nmos w=28u l=0.13u
xr1 VDDA XR VSS rsil w=1.5u l=40u
xils INR GLS sls VDDA sg13_lv_pmos w=16u l=0.2u
xrls sls VDDA VSS rsil w=0.5u l=18u
xoy XR enb VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends replica
.subckt tia VDDA VSS IN X XR GP1 GLS EN_A
xcore VDDA VSS IN X GP1 GLS EN_A core
xreplica VDDA VSS XR GP1 GLS EN_A replica
ccouple X XR 0.5f
.ends tia
.subckt buffer VDDA VSS X XR OUTP OUTN
xinp OUTP X tail VSS sg13_lv_nmos w=60u l=0.18u
xinn OUTN XR tail VSS sg13_lv_nmos w=60u l=0.18u
.ends buffer
