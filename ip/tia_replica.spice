.subckt tia_replica VDDA VSS XR GP1 GPB VCN GLS EN_A

* the core scaled by K = 2 in current: widths and caps halved, resistors doubled,
* finger widths kept, so every node has the core's time constant
xinvp enb EN_A VDDA VDDA sg13_lv_pmos w=1u l=0.13u
xinvn enb EN_A VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* dummy input
* 150 fF in place of the photodiode
xcin INR VSS cap_cmim w=10u l=10u
* half the buffer pair's gate and its wiring, which X carries and XR does not
xcxr XR VSS cap_cmim w=5.2u l=5.2u

* input stage
xm1 d1 INR VSS VSS sg13_lv_nmos w=48u l=0.13u ng=8
xmc XR VCN d1 VSS sg13_lv_nmos w=28u l=0.13u ng=4
* 0.74 um longer than 113 um makes up for the contact heads, which do not double
xr VDDA XR VSS rsil w=1.5u l=113.74u
xi1 XR GP1 VDDA VDDA sg13_lv_pmos w=46.2u l=0.2u ng=14

* fvf
xmf YR XR OUTR VSS sg13_lv_nmos w=8u l=0.3u ng=2
xib YR GPB VDDA VDDA sg13_lv_pmos w=3.3u l=0.2u
xm4 OUTR YR VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2
xoy YR enb VSS VSS sg13_lv_nmos w=1u l=0.13u

* mirror, N = 2
xm3 d3 YR VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
xm3c XR VCN d3 VSS sg13_lv_nmos w=6u l=0.13u ng=2
xi2 XR GP1 VDDA VDDA sg13_lv_pmos w=29.7u l=0.2u ng=9

* feedback resistor
* two of the core's resistors in series, so the ratio holds at every corner
xrfa OUTR rfmid VSS rsil w=0.5u l=128u
xrfb rfmid INR VSS rsil w=0.5u l=128u

* level shift
xils INR GLS sls VDDA sg13_lv_pmos w=16u l=0.2u ng=4
* narrow, for little capacitance on the source, which must follow VDDA at 100 MHz;
* 4.1 um longer than twice the core's width ratio for the contact heads
xrls VDDA sls VSS rsil w=0.5u l=216.1u
.ends tia_replica
