.subckt buffer VDDA VSS X XR OUTP OUTN IBUF EN_A FC

* control complements
xeninvp enb EN_A VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
xeninvn enb EN_A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* fcb turns the tail short's dummies on as FC turns the short off
xfcinvp fcb FC VDDA VDDA sg13_lv_pmos w=4u l=0.13u ng=1
xfcinvn fcb FC VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1

* local bias
* 200 uA at 7.5 uA/um like the tia's diodes
xpdiode IBUF IBUF VDDA VDDA sg13_lv_pmos w=26.4u l=0.2u ng=8
* pulls the pmos gates to VDDA in power-down
xpoff IBUF EN_A VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
* a quarter of the local diode, 50 uA; its series switch stacks with it in power-down
xpmirror mirror IBUF VDDA VDDA sg13_lv_pmos w=6.6u l=0.2u ng=2
xpmswitch diode enb mirror VDDA sg13_lv_pmos w=4u l=0.13u ng=1
* one unit of the tail, 50 uA, on a footer like each of the tail's units
xndiode diode diode foot_diode VSS sg13_lv_nmos w=8u l=0.5u ng=2
xnfoot foot_diode EN_A VSS VSS sg13_lv_nmos w=5.2u l=0.13u ng=2

* tail gate filter
* 14 kOhm, with the tail's own gate cap a corner near 10 MHz
xrtail diode tail_gate VSS rsil w=0.5u l=1000u
* 0.1 pF beside about 0.4 pF of tail gate
xctail tail_gate VSS cap_cmim w=8u l=8u
* fast-charge short, nmos half
xfctn diode FC tail_gate VSS sg13_lv_nmos w=8u l=0.13u ng=1
* fast-charge short, pmos half for the weak nmos at low supply
xfctp diode fcb tail_gate VDDA sg13_lv_pmos w=8u l=0.13u ng=1
* half-size dummies on the tail side
xfctnd tail_gate fcb tail_gate VSS sg13_lv_nmos w=4u l=0.13u ng=1
xfctpd tail_gate FC tail_gate VDDA sg13_lv_pmos w=4u l=0.13u ng=1
* holds the tail off in power-down
xtailoff tail_gate enb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* tail
* 23 times the diode, about 1 mA, in 46 fingers of 4 um: at half the density of the
* first cut its VDSAT is 0.2 V at ff_hot, where X is lowest
xtail tail tail_gate foot VSS sg13_lv_nmos w=184u l=0.5u ng=46
* Footer of 46 fingers like the diode's two. Off with the tail in power-down, it stacks
* against the tail's leakage, about 2 uA alone at ff_hot.
xfoot foot EN_A VSS VSS sg13_lv_nmos w=119.6u l=0.13u ng=46

* reference low-pass
* The reference follows XR up to about 50 MHz, so the replica's noise above that stays
* out of the output. At 100 MHz X follows VDDA with a large quadrature part, so part of
* the filter's cap returns to a ripple node that leads VDDA, and the reference keeps the
* ripple that it no longer takes from XR. The split is tuned on the extracted tia, whose
* wiring moves X's response to the supply.
xrref XR reference VSS rsil w=0.5u l=307u
* The filter is shorted during FC, so the reference starts READY's window settled
* and not 8 mV off at ss_hot, where the rsil's lag is longest. Half-size dummies on
* the reference side take back the switches' charge.
xsrn XR FC reference VSS sg13_lv_nmos w=4u l=0.13u
xsrp XR fcb reference VDDA sg13_lv_pmos w=4u l=0.13u
xdrn reference fcb reference VSS sg13_lv_nmos w=2u l=0.13u
xdrp reference FC reference VDDA sg13_lv_pmos w=2u l=0.13u
xcref reference VSS cap_cmim w=20u l=20u

* damper on XR
* 0.5 kOhm and 0.2 pF give the replica's FVF loop the damping that the core's X takes
* from the pair's gate and tail. Without it the replica's FVF loop had 44.5 degrees at
* ff_cold against the core's 59.
xrdamp XR damp VSS rsil w=1u l=70u
xcdamp damp VSS cap_cmim w=12u l=12u

* ripple path
* bottom plate on the ripple node, away from the reference
xcripple reference ripple cap_cmim w=13u l=13u
* 1.5 pF into 0.6 kOhm, a corner near 170 MHz
xcsupply VDDA ripple cap_cmim w=31.25u l=31.25u
xrripple ripple VSS VSS rsil w=2u l=175u

* pair and loads
* 0.55 mA each. 60 um keeps about 90 fF on X, which the tia's bandwidth at ss_hot
* needs, for a gain of 1.8 to 2.4; 0.18 um for its lower threshold than 0.13 um
xinp OUTP X tail VSS sg13_lv_nmos w=60u l=0.18u ng=12
* matches the X side
xinn OUTN reference tail VSS sg13_lv_nmos w=60u l=0.18u ng=12
* 360 Ohm, about 2.5 GHz into 100 fF at ss_hot with the pair's drains
xloadp VDDA OUTP VSS rsil w=1u l=51u
* matches the other load
xloadn VDDA OUTN VSS rsil w=1u l=51u

.ends buffer
