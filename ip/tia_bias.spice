.subckt tia_bias VDDA VSS ITIA IREP EN_A FC XT GP1 GPB VCN GLS

* control complements
xinvp enb EN_A VDDA VDDA sg13_lv_pmos w=1u l=0.13u
xinvn enb EN_A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* fcb drives about 60 um of switch and dummy gate, and must turn the dummies on as
* FC turns the switches off
xfcp fcb FC VDDA VDDA sg13_lv_pmos w=8u l=0.13u ng=2
xfcn fcb FC VSS VSS sg13_lv_nmos w=4u l=0.13u

* injection diode
* 200 uA at 7.5 uA/um, the length of the mirrors it feeds
xpd1 ITIA ITIA VDDA VDDA sg13_lv_pmos w=26.4u l=0.2u ng=8
xpd1off ITIA EN_A VDDA VDDA sg13_lv_pmos w=1u l=0.13u

* injection gate filter
* 10 kOhm and 1.8 pF, corner near 8 MHz. The cap is large because X couples into
* these gates through I1 and I2 and the damping that it gives costs bandwidth at
* ss_hot, and because the gates must follow supply ripple at 100 MHz.
xrf1 ITIA GP1 VSS rsil w=0.5u l=715u
xcf1 GP1 VDDA cap_cmim w=34.6u l=34.6u
xof1 GP1 EN_A VDDA VDDA sg13_lv_pmos w=1u l=0.13u
* complementary short while FC is high, with half-size dummies against its charge
xsf1n ITIA FC GP1 VSS sg13_lv_nmos w=16u ng=2 l=0.13u
xsf1p ITIA fcb GP1 VDDA sg13_lv_pmos w=16u ng=2 l=0.13u
xdf1n GP1 fcb GP1 VSS sg13_lv_nmos w=8u l=0.13u
xdf1p GP1 FC GP1 VDDA sg13_lv_pmos w=8u l=0.13u

* bias diode
xpdb IREP IREP VDDA VDDA sg13_lv_pmos w=26.4u l=0.2u ng=8
xpdboff IREP EN_A VDDA VDDA sg13_lv_pmos w=1u l=0.13u

* bias gate filter
* for IB and the level-shift generator
xrfb IREP GPB VSS rsil w=0.5u l=715u
* 1.2 pF, so that the short's charge at FC's fall moves GPB by under 0.8 mV at every
* corner; 0.15 pF left 14 mV at ff_hot and 2.2 mV at the output at READY
xcfb GPB VDDA cap_cmim w=28u l=28u
xofb GPB EN_A VDDA VDDA sg13_lv_pmos w=1u l=0.13u
xsfbn IREP FC GPB VSS sg13_lv_nmos w=16u ng=2 l=0.13u
xsfbp IREP fcb GPB VDDA sg13_lv_pmos w=16u ng=2 l=0.13u
xdfbn GPB fcb GPB VSS sg13_lv_nmos w=8u l=0.13u
xdfbp GPB FC GPB VDDA sg13_lv_pmos w=8u l=0.13u

* cascode gate filter
* The replica's load tap through 10 kOhm and 0.6 pF, corner near 25 MHz, which keeps
* the replica's noise off the cascode gates. No source sits above VCN, which must be
* within 0.1 V of VDDA at ss_hot.
xrcn XT VCN VSS rsil w=0.5u l=714u
xccn VCN VSS cap_cmim w=20u l=20u
xscnn XT FC VCN VSS sg13_lv_nmos w=8u l=0.13u
xscnp XT fcb VCN VDDA sg13_lv_pmos w=8u l=0.13u
xdcnn VCN fcb VCN VSS sg13_lv_nmos w=4u l=0.13u
xdcnp VCN FC VCN VDDA sg13_lv_pmos w=4u l=0.13u

* level-shift generator
* Node A sits two low-density VGS above ground, and a long follower puts VGS(A) -
* VGS(follower) across an rsil. The two diodes' VGS falls with temperature twice as
* fast as the follower's, so the current falls by about a third from 0 C to 100 C,
* and with the rsil in the core's RF the level shift follows a VGS, which holds OUT
* near 0.3 V at every corner. No loop settles at wake.
* 25 uA
xga A GPB VDDA VDDA sg13_lv_pmos w=3.3u l=0.2u
* 1.2 uA/um, the least density whose VGS - VDSAT keeps 50 mV at ff_hot
xma A A A1 VSS sg13_lv_nmos w=20.8u l=0.4u ng=5
xma2 A1 A1 VSS VSS sg13_lv_nmos w=20.8u l=0.4u ng=5
xoa A enb VSS VSS sg13_lv_nmos w=1u l=0.13u
* 74 uA at tt
xmgf df A sg VSS sg13_lv_nmos w=41u l=0.9u ng=10
xrg sg VSS VSS rsil w=2u l=1137u

* fold
* The follower's current is folded once, so its drain keeps its headroom while
* the level-shift diode below it sits near 0.2 V at ss_cold. The pmos half is wide
* for a low VSG, which gives the follower its drain headroom at ss_cold; the nmos
* half at 6 uA/um keeps its margin at ff_hot, where a wide fold copied within 10%
* but slowed the level-shift line's recovery after FC (design notes, DC window).
xpf df df VDDA VDDA sg13_lv_pmos w=52.2u l=0.5u ng=9
xpm nf df VDDA VDDA sg13_lv_pmos w=52.2u l=0.5u ng=9
xnf nf nf VSS VSS sg13_lv_nmos w=12u l=0.5u ng=3
xnm vm0 nf VSS VSS sg13_lv_nmos w=12u l=0.5u ng=3
xonf nf enb VSS VSS sg13_lv_nmos w=1u l=0.13u

* level-shift diode
* half the core's source with twice its degeneration, L = 0.13 um like it
xpls vp0 vls sls VDDA sg13_lv_pmos w=16u l=0.13u ng=4
xrls VDDA sls VSS rsil w=0.5u l=216.1u
xols vls EN_A VDDA VDDA sg13_lv_pmos w=1u l=0.13u

* level-shift units
* Three more sinks and three more diode units share vls at the same density whenever
* EN_A is high, so the gate line settles four times faster during FC. They stay on
* after FC, because units that drop at FC's fall kicked vls by 80 mV and left 5 mV
* on GLS through its filter.
xnm1 vm1 nf VSS VSS sg13_lv_nmos w=12u l=0.5u ng=3
xnm2 vm2 nf VSS VSS sg13_lv_nmos w=12u l=0.5u ng=3
xnm3 vm3 nf VSS VSS sg13_lv_nmos w=12u l=0.5u ng=3
xpls1 vp1 vls sls1 VDDA sg13_lv_pmos w=16u l=0.13u ng=4
xpls2 vp2 vls sls2 VDDA sg13_lv_pmos w=16u l=0.13u ng=4
xpls3 vp3 vls sls3 VDDA sg13_lv_pmos w=16u l=0.13u ng=4
xrls1 VDDA sls1 VSS rsil w=0.5u l=216.1u
xrls2 VDDA sls2 VSS rsil w=0.5u l=216.1u
xrls3 VDDA sls3 VSS rsil w=0.5u l=216.1u

* unit switches
* nmos only, because vls sits 0.2 to 0.55 V
xsm0 vls EN_A vm0 VSS sg13_lv_nmos w=16u l=0.13u ng=2
xsp0 vls EN_A vp0 VSS sg13_lv_nmos w=16u l=0.13u ng=2
xsm1 vls EN_A vm1 VSS sg13_lv_nmos w=16u l=0.13u ng=2
xsm2 vls EN_A vm2 VSS sg13_lv_nmos w=16u l=0.13u ng=2
xsm3 vls EN_A vm3 VSS sg13_lv_nmos w=16u l=0.13u ng=2
xsp1 vls EN_A vp1 VSS sg13_lv_nmos w=16u l=0.13u ng=2
xsp2 vls EN_A vp2 VSS sg13_lv_nmos w=16u l=0.13u ng=2
xsp3 vls EN_A vp3 VSS sg13_lv_nmos w=16u l=0.13u ng=2

* level-shift gate filter
* 30 kOhm and 0.6 pF, corner near 7 MHz with the gates and the rsil's own
* capacitance, shared by core and replica so that their level shifts move together.
* The cap to VDDA must be large against the rsil's capacitance to VSS, so that the
* gate follows supply ripple at 100 MHz.
xrlf vls GLS VSS rsil w=0.5u l=2145u
xclf GLS VDDA cap_cmim w=20u l=20u
xolf GLS EN_A VDDA VDDA sg13_lv_pmos w=1u l=0.13u
* complementary, because the line starts from VDDA at wake
xslfn vls FC GLS VSS sg13_lv_nmos w=8u l=0.13u
xslfp vls fcb GLS VDDA sg13_lv_pmos w=8u l=0.13u
xdlfn GLS fcb GLS VSS sg13_lv_nmos w=4u l=0.13u
xdlfp GLS FC GLS VDDA sg13_lv_pmos w=4u l=0.13u
.ends tia_bias
