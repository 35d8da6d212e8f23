.include tia_bias.spice
.include tia_core.spice
.include tia_replica.spice

.subckt tia VDDA VSS IN X XR ITIA IREP EN_A FC
xbias VDDA VSS ITIA IREP EN_A FC gp1 gpb vcn gls tia_bias
xcore VDDA VSS IN X OUT Y gp1 gpb vcn gls EN_A tia_core
xreplica VDDA VSS XR gp1 gpb vcn gls EN_A tia_replica

* wire loads
* 20 fF, input route from the pad side to M1 and RF
cw_in IN VSS 20f
* 15 fF, X across the core and out to the buffer
cw_x X VSS 15f
* 5 fF, OUT short to RF, which sits beside M4
cw_out OUT VSS 5f
* 5 fF, Y between MF, M4 and the mirror array
cw_y Y VSS 5f
* 10 fF, replica XR to the buffer's reference filter
cw_xr XR VSS 10f
* 30 fF each, the shared gate lines run from the local bias across core and replica
cw_gp1 gp1 VSS 30f
cw_gpb gpb VSS 30f
cw_vcn vcn VSS 30f
cw_gls gls VSS 30f
.ends tia
