.subckt tia_replica VDDA VSS XR OUTR YR GP1 GPB VCN GLS EN_A XT

* the core scaled by K = 2 in current: widths and caps halved, resistors doubled,
* finger widths kept, so every node has the core's time constant
xinvp enb EN_A VDDA VDDA sg13_lv_pmos w=1u l=0.13u
xinvn enb EN_A VSS VSS sg13_lv_nmos w=1u l=0.13u

* dummy input
* 150 fF in place of the photodiode
xcin INR VSS cap_cmim w=10u l=10u
* XR carries no cap of its own: the reference filter's 6 kOhm loads it in place of
* half the buffer pair's gate, and the replica's loops then cross closest to the core's

* input stage
xm1 d1 INR VSS VSS sg13_lv_nmos w=48u l=0.13u ng=8
xmc XR VCN d1 VSS sg13_lv_nmos w=26.8u l=0.13u ng=4
* 0.74 um longer than 113 um in all makes up for the contact heads, which do not
* double. The tap XT sits 55% of the way down from VDDA and sets the cascode gates,
* so M1's and M3's drains follow X over the corners. Its three upper segments are
* shorter and its two lower ones longer, so the whole keeps the value of five.
xr1 VDDA r1 VSS rsil w=1.5u l=19.78u
xr2 r1 r2 VSS rsil w=1.5u l=19.78u
xr3 r2 XT VSS rsil w=1.5u l=19.78u
xr4 XT r4 VSS rsil w=1.5u l=24.57u
xr5 r4 XR VSS rsil w=1.5u l=24.57u
xi1 XR GP1 VDDA VDDA sg13_lv_pmos w=46.2u l=0.2u ng=14

* fvf
xmf YR XR OUTR VSS sg13_lv_nmos w=6.2u l=0.43u ng=1
xib YR GPB VDDA VDDA sg13_lv_pmos w=3.6u l=0.2u
xm4 OUTR YR VSS VSS sg13_lv_nmos w=2.2u l=0.13u ng=1
xoy YR enb VSS VSS sg13_lv_nmos w=1u l=0.13u

* mirror, N = 2
xm3 d3 YR VSS VSS sg13_lv_nmos w=4.4u l=0.13u ng=2
xm3c XR VCN d3 VSS sg13_lv_nmos w=8u l=0.13u ng=2
xdm1 VSS YR VSS VSS sg13_lv_nmos w=2.2u l=0.13u
xdm2 VSS YR VSS VSS sg13_lv_nmos w=2.2u l=0.13u
xi2 XR GP1 VDDA VDDA sg13_lv_pmos w=19.8u l=0.2u ng=9

* feedback resistor
* two of the core's resistors in series, so the ratio holds at every corner
xrfa1 OUTR rfa1 VSS rsil w=0.5u l=14.83u
xrfa2 rfa1 rfa2 VSS rsil w=0.5u l=14.83u
xrfa3 rfa2 rfa3 VSS rsil w=0.5u l=14.83u
xrfa4 rfa3 rfa4 VSS rsil w=0.5u l=14.83u
xrfa5 rfa4 rfa5 VSS rsil w=0.5u l=14.83u
xrfa6 rfa5 rfa6 VSS rsil w=0.5u l=14.83u
xrfa7 rfa6 rfa7 VSS rsil w=0.5u l=14.83u
xrfa8 rfa7 rfmid VSS rsil w=0.5u l=14.83u
xrfb1 rfmid rfb1 VSS rsil w=0.5u l=14.83u
xrfb2 rfb1 rfb2 VSS rsil w=0.5u l=14.83u
xrfb3 rfb2 rfb3 VSS rsil w=0.5u l=14.83u
xrfb4 rfb3 rfb4 VSS rsil w=0.5u l=14.83u
xrfb5 rfb4 rfb5 VSS rsil w=0.5u l=14.83u
xrfb6 rfb5 rfb6 VSS rsil w=0.5u l=14.83u
xrfb7 rfb6 rfb7 VSS rsil w=0.5u l=14.83u
xrfb8 rfb7 INR VSS rsil w=0.5u l=14.83u

* level shift
xils INR GLS sls VDDA sg13_lv_pmos w=16u l=0.13u ng=4
* narrow, for little capacitance on the source, which must follow VDDA at 100 MHz;
* 4.1 um longer than twice the core's width ratio for the contact heads
xrls1 VDDA ls1 VSS rsil w=0.5u l=18.43u
xrls2 ls1 ls2 VSS rsil w=0.5u l=18.43u
xrls3 ls2 ls3 VSS rsil w=0.5u l=18.43u
xrls4 ls3 ls4 VSS rsil w=0.5u l=18.43u
xrls5 ls4 ls5 VSS rsil w=0.5u l=18.43u
xrls6 ls5 ls6 VSS rsil w=0.5u l=18.43u
xrls7 ls6 ls7 VSS rsil w=0.5u l=18.43u
xrls8 ls7 ls8 VSS rsil w=0.5u l=18.43u
xrls9 ls8 ls9 VSS rsil w=0.5u l=18.43u
xrls10 ls9 ls10 VSS rsil w=0.5u l=18.43u
xrls11 ls10 sls VSS rsil w=0.5u l=18.43u
.ends tia_replica
