.include tia_core.spice
.include tia_replica.spice

.subckt tia VDDA VSS IN X XR GP1 GPB VCN GLS EN_A XT
xcore VDDA VSS IN X OUT Y D1 D3 GP1 GPB VCN GLS EN_A tia_core
xreplica VDDA VSS XR OUTR YR GP1 GPB VCN GLS EN_A XT tia_replica
.ends tia
