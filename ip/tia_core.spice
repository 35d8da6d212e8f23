.subckt tia_core VDDA VSS IN X OUT Y D1 D3 GP1 GPB VCN GLS EN_A

* enable complement
xinvp enb EN_A VDDA VDDA sg13_lv_pmos w=1u l=0.13u
* 1 um, the narrowest finger that takes a strap for each of its two contacts
xinvn enb EN_A VSS VSS sg13_lv_nmos w=1u l=0.13u

* input stage
* 2.2 mA at tt; 96 um because gm1 sets the bandwidth at ss_hot more than the gate cap does
xm1 D1 IN VSS VSS sg13_lv_nmos w=96u l=0.13u ng=16
* 53.6 um for little drain cap on X; its 0.28 V of VDSAT at 3 mA sets X's floor at ff_hot
xmc X VCN D1 VSS sg13_lv_nmos w=53.6u l=0.13u ng=8
* load R about 265 Ohm, 3 um wide for up to 2.5 mA, N R / RF = 0.30. It is
* drawn as five segments, each shortened so that the extra contact heads keep
* the value of one 113 um bar; the other resistors are split the same way.
xr1 VDDA r1 VSS rsil w=3u l=21.565u
xr2 r1 r2 VSS rsil w=3u l=21.565u
xr3 r2 r3 VSS rsil w=3u l=21.565u
xr4 r3 r4 VSS rsil w=3u l=21.565u
xr5 r4 X VSS rsil w=3u l=21.565u
* current injection, 3.5 times the 200 uA diode. L = 0.2 um keeps its output resistance well
* above R, which sets the open-loop gain. Wider than this adds more cap on X than gain.
xi1 X GP1 VDDA VDDA sg13_lv_pmos w=92.4u l=0.2u ng=28

* fvf
* follower, 53 uA at tt; its VGS places X above OUT. L = 0.43 um for a VGS that
* moves less over the corners than at 0.3 um, so X stays inside its window.
xmf Y X OUT VSS sg13_lv_nmos w=12.4u l=0.43u ng=2
* fvf bias, 53 uA at tt, about a quarter of the diode
xib Y GPB VDDA VDDA sg13_lv_pmos w=7.2u l=0.2u ng=2
* shunt device, 200 uA at tt. Narrow, so that its VGS lifts Y and MF keeps its VDS
* at ff_hot with OUT near 0.3 V; short channel for speed.
xm4 OUT Y VSS VSS sg13_lv_nmos w=4.4u l=0.13u ng=2
xoy Y enb VSS VSS sg13_lv_nmos w=1u l=0.13u

* mirror, N = 2 (1.86 to 2.10 over the corners, ladder)
xm3 D3 Y VSS VSS sg13_lv_nmos w=8.8u l=0.13u ng=4
* cascode; its gate follows X through the replica's tap, so M3's drain sits
* within 0.11 V of OUT at every corner
xm3c X VCN D3 VSS sg13_lv_nmos w=16u l=0.13u ng=4
* end dummies of the mirror array, on the array's shared gate
xdm1 VSS Y VSS VSS sg13_lv_nmos w=2.2u l=0.13u
xdm2 VSS Y VSS VSS sg13_lv_nmos w=2.2u l=0.13u
* cancels about three quarters of the mirror's 390 uA at tt; the rest sets X's level
xi2 X GP1 VDDA VDDA sg13_lv_pmos w=39.6u l=0.2u ng=18

* feedback resistor about 1.74 kOhm, the least that holds 62.5 dBOhm at ff_cold
xrf1 OUT rf1 VSS rsil w=0.5u l=14.83u
xrf2 rf1 rf2 VSS rsil w=0.5u l=14.83u
xrf3 rf2 rf3 VSS rsil w=0.5u l=14.83u
xrf4 rf3 rf4 VSS rsil w=0.5u l=14.83u
xrf5 rf4 rf5 VSS rsil w=0.5u l=14.83u
xrf6 rf5 rf6 VSS rsil w=0.5u l=14.83u
xrf7 rf6 rf7 VSS rsil w=0.5u l=14.83u
xrf8 rf7 IN VSS rsil w=0.5u l=14.83u

* level shift
* twice the generator's diode, with half its degeneration, 149 uA at tt. Its gate is
* referred to VDDA through the filter cap, and the narrow rsil puts little capacitance
* on its source, so supply ripple leaves its current alone. L = 0.13 um for the lower
* VDSAT that keeps it saturated with 0.19 V at ss_cold.
xils IN GLS sls VDDA sg13_lv_pmos w=32u l=0.13u ng=8
xrls1 VDDA ls1 VSS rsil w=1u l=18.08u
xrls2 ls1 ls2 VSS rsil w=1u l=18.08u
xrls3 ls2 ls3 VSS rsil w=1u l=18.08u
xrls4 ls3 ls4 VSS rsil w=1u l=18.08u
xrls5 ls4 ls5 VSS rsil w=1u l=18.08u
xrls6 ls5 ls6 VSS rsil w=1u l=18.08u
xrls7 ls6 ls7 VSS rsil w=1u l=18.08u
xrls8 ls7 ls8 VSS rsil w=1u l=18.08u
xrls9 ls8 ls9 VSS rsil w=1u l=18.08u
xrls10 ls9 ls10 VSS rsil w=1u l=18.08u
xrls11 ls10 sls VSS rsil w=1u l=18.08u
.ends tia_core
