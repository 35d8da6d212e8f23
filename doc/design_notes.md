# Design notes

Each entry records a design failure met on the way, its cause and the fix. Figures name the bench and corner that gave them and are from the schematic unless the entry says extraction. A hand run is an ngspice run of the named deck with the corner's model lines, outside signoff. The figures of the present design in the README and the datasheet come from the sign-off run.

## Reference path

The first cut set the level shift with a servo in the replica and fed the buffer's reference through a 30 ns low-pass that FC shorted. From a full power-down the servo's VLS was 150 to 850 mV off when FC fell, and the filter released the replica's start-up swing with its own time constant. The two errors were each 100 to 280 mV and cancelled by accident, so the output entered its 5% band 125 ns to over 300 ns after EN (architecture, section Wake).

The present tia follows one rule: every slow node that moves X moves XR the same way at the same time.

- One local bias block (ip/tia_bias.spice) makes the gate lines of core and replica together: the injection gate GP1 (I1, I2), the bias gate GPB (IB and the generator), the cascode gate VCN and the level-shift gate GLS. A line that is still settling moves X and XR alike, and its noise reaches both. VCN is a tap on the replica's load (section DC window), so it too is shared.
- The replica is the core scaled by K = 2 with the same finger widths. Resistors that must double are two of the core's in series (RF) or carry a length correction for their contact heads (R, the level-shift degeneration), because a plain doubling left the replica's OUT 0.4 to 1.2 mV off the core's (hand runs of an operating point at every corner). The dark level was 0.09 to 0.13 mV at the output at every corner (same runs).
- The reference follows XR through a low-pass near 50 MHz (section Reference path of revision 3 below), shorted during FC.
- VLS comes from an open-loop generator (next section), so no loop has to settle at wake.

### Revision 3

The replica's noise reached the output through the 450 MHz low-pass, and the receiver's noise at OUTP - OUTN was 7.6 pA/rtHz at tt and 8.3 at ff_hot, 1.37 times the core's. The reference now follows XR through about 4.3 kOhm and 0.9 pF, a corner near 45 MHz, and the replica's share of the output noise power is 5 to 11% (noise bench on the extracted tia). A plain low-pass to VSS let the supply ripple through, because at 100 MHz X follows VDDA by 0.16 to 0.3 V/V with a large quadrature part that XR's filtered copy no longer cancels. Part of the filter's cap (0.25 pF) therefore returns to a ripple node, 1.5 pF to VDDA and 0.6 kOhm to VSS, which leads VDDA, so that the reference keeps the ripple that it no longer takes from XR. XR carries no cap of its own, because the filter loads it, and a 0.5 kOhm and 0.2 pF damper on XR gives the replica's FVF loop the damping that the core's X takes from the pair; without it that loop had 44.5 degrees at ff_cold. The filter is shorted during FC (section Wake).

Five candidates were measured with the noise and psrr benches at ss_cold and ff_hot on the schematic of the landed core before the choice: a 50 MHz low-pass to VSS (71 to 127 uA/V at 100 MHz), the same with its cap split between VDDA and VSS (75 to 95 uA/V, because a real ratio cancels only the in-phase part), an RC on the replica's level-shift drain (7.75 pA/rtHz at ff_hot, and the replica's TIA loop crossing at 0.076 GHz), a 16 ns filter shorted during FC (-1.6 to -1.9 mV at the output at READY), and the ripple path, kept. The split of the caps was then fitted twice by a search over their values, first on the schematic of the new core and then on the extracted tia, whose wiring moved X's response to the supply enough to take the schematic's fit from 17 to 95 uA/V.

## DC window

The ladder bench (benches/ladder.py, a command bench) reads VDS, VDSAT and the drain current of every MOS device of the front end from an operating point, and reports VDS - VDSAT by role. On the extraction the tia's devices are renumbered fingers, so each is given the role of the schematic device with the same kind, gate and pair of diffusion nets (devices on the same nets, such as I1 and I2, share a role). Switches, enable devices and dummies are left out, and so are devices that carry under 0.1 uA, which are named in the bench's output. The figure margin_min_mv is the least margin over the rest, and margins.txt in the run folder lists every role.

The first drawn revision had the reference and every sink unit of the bias block in triode at every corner, MC, M3C and the buffer's tail in triode at ff_hot, and the VCN source in triode at the ss corners (design review, third round). Five changes set the levels:

1. **Level shift.** OUT should sit near 0.3 V at every corner, where it spanned 0.23 to 0.38 V, so the level-shift current must fall with temperature and hold over the process. The generator now puts VGS(A) - VGS(follower) across an rsil, where A is two stacked diodes at low density (20.7 um at L = 0.4 um, 25 uA). Their VGS falls with temperature twice as fast as the follower's, so the current falls by about a third from 0 C to 100 C. The rsil of the generator and RF track each other, so the level shift is VGS-like and not RF-like.
2. **Cascode gate.** D1 and D3 must follow X: at ff_hot X is lowest and MC needs its VDS, at ss_cold X is highest and M1 and M3 need theirs. VCN is the tap 55% of the way down the replica's load resistor, so VCN = 0.45 VDDA + 0.55 XR, filtered through 10 kOhm and 0.6 pF. It needs no source: VCN must be 0.91 to 0.98 V, within 0.1 V of VDDA at ss_hot, where no PMOS source is saturated.
3. **FVF.** M4 at 4.4 um (M3 8.8 um) raises Y by about 70 mV, so MF keeps its VDS at ff_hot with OUT at 0.3 V. MF is 12.4 um at L = 0.43 um, IB 7.2 um.
4. **Bias block.** The reference splits IREF: a ninth into a gate diode through two rsils and the rest into a diode-connected cascode over the mirror. The units' cascode gates sit at the tap between the two rsils. Every device of the reference is then saturated; a cascode whose drain is the mirror's gate is not, because the kit's saturation voltage leaves less than one VGS for two devices at ff_hot. The units' cascodes are 54 um at L = 0.25 um, and their switches sit above them.
5. **Buffer tail.** The tail is twice as wide (180 um in 46 units), for a lower saturation voltage at ff_hot.

The ladder on the extracted tia (ladder bench at every corner, signoff sim):

| | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| IN (V) | 0.607 | 0.624 | 0.588 | 0.607 | 0.555 |
| OUT (V) | 0.348 | 0.386 | 0.349 | 0.334 | 0.295 |
| X (V) | 0.755 | 0.852 | 0.768 | 0.708 | 0.622 |
| Y (V) | 0.703 | 0.750 | 0.694 | 0.686 | 0.621 |
| M1 drain (V) | 0.271 | 0.272 | 0.255 | 0.283 | 0.275 |
| M3 drain (V) | 0.310 | 0.272 | 0.282 | 0.345 | 0.353 |
| VCN (V) | 0.954 | 0.954 | 0.908 | 0.981 | 0.934 |
| buffer tail (V) | 0.274 | 0.301 | 0.270 | 0.268 | 0.240 |
| least margin (mV) | 67.8 | 35.5 | 47.7 | 56.3 | 27.8 |
| at | M3 | I1 and I2 | M3 | bias reference | M4 |
| M3 drain - OUT (mV) | -38 | -113 | -67 | 11 | 59 |
| M3 / M4 | 1.95 | 1.86 | 1.90 | 2.01 | 2.10 |
| worst bias unit against 50 uA (%) | 0.5 | 2.4 | 1.4 | 0.6 | 2.5 |

The bias block keeps at least 55 mV at every corner, the tia bias lines at least 60 mV. The core does not reach 50 mV at ff_hot (M4 27.8 mV, the tail 31.5 mV, M1 34.7 mV, M3C 39.2 mV) and at ss_cold (I1 and I2 35.5 mV), so the headroom row is missed. Those devices sit at the two ends of X's window, and the window is shared with the bandwidth at ss_hot and the peaking at ff_cold. M1's current at ss_hot falls as X rises, because R carries VDDA - X.

Three recorded attempts, each a search over the core's sizes, the generator and the tail (every step one run of the ladder and ac benches at every corner on the schematic):

| Attempt | Bounds held | Least margin | Cost |
|---|---|---|---|
| 1 | bandwidth at least 1.07 GHz at every corner | 42.8 mV (M3 at ss_cold, M3C and the tail at ff_hot) | a bias block with 216 um cascodes and a fold of 25 um at L = 1.7 um, which took 60 ns and 25 ns to settle at wake (settle bench, ss_hot) |
| 2 | the same, with the fast-waking bias and fold, and peaking at most 1.55 to 1.6 dB | 14 to 26 mV (M4 and the tail at ff_hot) | the FVF and X placed for the peaking |
| 3 | the same, peaking at most 1.8 dB (the present design) | 27.8 mV (M4 at ff_hot) | peaking 2.23 dB at ff_cold on the extraction |

Seven failures were met on the way:

1. A PMOS source above VCN had 0.10 to 0.12 V at the ss corners, 70 to 130 mV into triode (ladder). The replica's tap needs no source.
2. With the first split reference the unit cascodes had to be 216 um for their margin at ss_hot. Their channel charge and the coupling of the 60 um switches kicked the cascode line by up to 360 mV at wake, and the lines took 60 ns to settle (a bench of the bias block with its three diode loads). Cascodes of 54 um under the switches settle in 17 to 21 ns.
3. Diodes of the generator and the fold at under about 1.5 uA/um kept under 50 mV of VGS - VDSAT at ff_hot, so the generator's diodes run at 2.5 uA/um and the fold at 12 um and L = 0.5 um.
4. A wide fold at L = 1.7 um copied the generator to within 10% over the supply, but its gate line took the level-shift line 15 ns past FC's fall to recover (settle bench, ss_hot), and left 5 mV on GLS.
5. The level-shift boost units dropped at FC's fall and kicked vls by 80 to 110 mV, which left 3 to 5 mV on GLS through its 18 ns filter. The four units now stay on with EN_A.
6. PSP returned nan for the noise of two devices at tt, the unit cascodes at L = 0.2 um and the fold's pull-up, and the noise bench stopped on a total that was not finite. The cascodes are at L = 0.25 um and the pull-up is gone (the generator's A node is pulled down in power-down, which turns the fold off).
7. The GPB short's charge at FC's fall moved GPB by 10 to 14 mV at the ff corners once the cascode branch had left the line, and put 2.2 mV at the output at READY at ff_hot (settle bench). GPB's filter cap is 1.2 pF and the step is under 0.8 mV at every corner.

## Wake

### Budget

The budget is taken from the settle bench (`make settle`): the front end without the sequencer, no light, the transient starting at the power-down operating point, EN at 2 ns, FC high for the sequencer's shortest 30 ns, and each slow node compared with its value at 300 ns. The earliest READY is 40 ns after EN. The first cut's split at 35 ns after EN, from the architecture, was -270 mV from VLS and the servo, +220 mV from the reference filter, +2.2 mV from the bias lines and +1.7 mV from replica against core at ss_cold.

The table gives revision 3's nodes from the settle bench on the extracted tia (signoff sim at ss_cold and ss_hot). Capacitances and currents are the design values; the steps and errors are the bench's.

| Slow node | Capacitance | Charging current during FC | Step at FC fall, ss_cold / ss_hot (mV) | Error at READY, ss_cold / ss_hot (mV) |
|---|---|---|---|---|
| Bias lines ITIA, IREP, IBUF (local diode nodes) | 0.2 pF | 200 uA a line, from units that settle in 17 to 21 ns | -0.07 / -0.02 (ITIA), -0.08 / -0.08 (IREP) | 0.01 / 0.00 |
| GP1 (I1 and I2 of core and replica) | 2.2 pF | 200 uA | 0.30 / 0.29 | 0.18 / 0.06 |
| GPB (IB, generator) | 1.3 pF | 200 uA | 0.55 / 0.54 | 0.29 / 0.27 |
| VCN (cascode gates, from the replica's tap) | 0.75 pF | the tap through its FC short | -0.19 / -0.43 | -0.16 / -0.29 |
| VLS (generator output, four units) | 0.4 pF | 4 I_gen, 250 to 300 uA | -0.60 / -0.60 | 0.13 / 0.14 |
| GLS (level-shift gates, shared) | 0.8 pF | through its FC short | -0.13 / -0.11 | -0.07 / -0.21 |
| Buffer tail gate | 0.8 pF | 50 uA | -0.22 / -0.32 | -0.11 / -0.12 |
| Y and YR (FVF) | 0.05 pF, 0.025 pF | 50 uA, 25 uA | -0.27 / -0.15 (Y) | -0.06 / -0.03 |
| X and XR | 0.2 pF, 0.1 pF | TIA | -0.13 / -0.26 (X) | -0.23 / -0.29 (X), -0.24 / -0.29 (XR) |
| Reference | 0.6 pF | XR through its FC short | -0.13 / -0.07 | -0.28 / -0.30 |

Every error at READY is common to X and XR. At the output it leaves -0.090 mV at ss_cold and -0.024 mV at ss_hot, against a 5% band of 0.40 and 0.69 mV at 2 uApp, and the output stays inside 0.36 mV from 32.4 ns (ss_cold) and 33.8 ns (ss_hot) after EN. At tt, ff_cold and ff_hot the output is -0.13, -0.17 and -0.21 mV off at READY (same runs). Revision 2's table gave 0.012 and -0.010 mV: the 50 MHz reference lags the common drift by about 3.5 ns where the 450 MHz one lagged by 0.35 ns.

### Failures on the way

- **Reference that starts late.** The 50 MHz reference on rsil lags XR by up to 5 ns at ss_hot. It reached FC's fall still 8 mV off and left 3.1 mV at the output at READY (settle bench, ss_hot). It is now shorted to XR during FC, with half-size dummies, like the gate filters.
- **Level-shift line too slow.** The degenerated diode drives GLS through about 5 kOhm, so 0.8 pF settled with about 4 ns and GLS was still 53 mV off when FC fell at ss_hot (settle bench). While FC is high three more diode units and three more sinks share VLS at the same density, so the line settles four times faster. They drop one gate after the filter short opens, and their kick on VLS (43 to 53 mV, under a nanosecond) reaches GLS through the 30 kOhm filter as about 2 mV.
- **FC short too weak.** A 2 um NMOS short of GP1 left it 30 mV off at ss_cold when FC fell. The shorts are 16 um of each type with 8 um dummies, driven by a local FC complement sized for them.
- **Slow FC edge.** In the wake bench the sequencer's FC came from a minimum nor3 into about 0.5 pF of switch gates and fell in 1.2 ns. The boost units and the shorts then opened at different moments, GPB jumped 64 mV and VCN 91 mV, and the output was still 1.8 mV off 5 ns after FC fell (hand run of the receiver at tt). FC and EN_A now leave the sequencer through 8x kit buffers and FC falls in 0.17 ns.
- **Bias boost that must stop on time.** The bias block first ran its lines at 200 uA only while FC was high, with three more diode units switched into each receiving block. The two sides cannot stop at the same instant, and the difference kicked GPB by 18 mV even with the fast FC edge (same run). The lines now carry 200 uA whenever EN_A is high, into diodes four units wide, for 0.54 mW. The gate trees are still shorted to those diodes during FC, and the step on GPB at FC fall is now 2.5 mV.

### Wake bench

Each enable starts from the power-down operating point with 1010 light at 2 and 20 uApp, at the three phases of the sequencer (0.5 ns before a rising clock edge for the earliest READY, on the edge for the latest, 0.25 ns before it inside the slow corners' setup window). In the wake bench at every corner (signoff sim, one corner or two at a time) READY came 41.1 to 46.0 ns after EN and the last bit outside 5% of its settled level came at least 6.7 ns before READY. The power-down current was 0.015 uA (ss_cold) to 2.0 uA (ff_hot). The whole CI run that added the model and the flow took 30 min 33 s, and the wake bench at ff_hot alone 25.5 min of it. Steps of at most 20 ps instead of 10 ps give READY times and margins within 1 ps and levels within 0.4% of that run's at tt and ff_hot (signoff sim of the wake bench), and took 17.5 min at ff_hot, so the bench now uses them.

## Supply rejection

The psrr bench puts 1 V of ac on VDDA through its feed and refers the ripple at OUTP - OUTN to the input by a second run of the photocurrent. Three findings, each from hand runs of the psrr deck at every corner:

1. With the narrow-band servo and the 30 ns reference gone, the first cut of the new path still gave 206 to 223 uA/V at 100 MHz, and XR carried 2.4 times the ripple of X. Each level-shift source had its degeneration rsil drawn wide and doubled in the replica, so the replica's source node carried four times the core's share of capacitance to VSS and its current did not follow VDDA. Narrow rsils scaled like every other element (1 um in the core, 0.5 um in the replica) brought X and XR to within 2% and 2 degrees at 100 MHz.
2. The level-shift gate follows VDDA only as far as its filter cap to VDDA outweighs the filter rsil's capacitance to VSS. At 0.3 pF GLS followed only 66% of the ripple at 100 MHz, and 0.6 pF is used.
3. The replica cancels the ripple that core and replica share (about 80 to 150 uA/V at X alone) only as far as the reference follows XR at 100 MHz. A 1 kOhm reference filter (230 MHz) left 55 uA/V at ss_cold, 0.75 kOhm left 50 uA/V. With 0.5 kOhm (450 MHz) the figure was 19 to 36 uA/V at 100 MHz.
4. Revision 3's 45 MHz reference needs the ripple path (section Reference path). On the extracted tia the psrr bench gives 13.2 (tt), 28.9 (ss_cold), 20.9 (ss_hot), 17.9 (ff_cold) and 24.3 uA/V (ff_hot) at 100 MHz, and 470 to 740 uA/V at 1 GHz, where neither path follows X (signoff sim of psrr at every corner). The cascode gate now carries 0.45 of VDDA's ripple below 25 MHz, but it drives core and replica alike.

## Noise

The core's input noise at X is 5.53 to 6.17 pA/rtHz over the corners on the extracted tia (noise bench, every corner), within the 6.3 pA/rtHz budget. The largest shares are IB, MF, the level-shift PMOS and M1, each 1.1 to 2.4 pA/rtHz; narrowing M4 and MF for the DC window raised the core's noise by about 0.15 pA/rtHz. The level-shift source drops at least 0.2 V across its degeneration, which sets its noise, and the degeneration cannot grow because the source has only 0.19 to 0.23 V of VDS at ss_cold.

The receiver's noise at OUTP - OUTN, referred to the input with the replica and the buffer counted, is 6.14 (tt), 5.96 (ss_cold), 6.15 (ss_hot), 6.59 (ff_cold) and 6.61 pA/rtHz (ff_hot), 1.06 to 1.10 times the core's, with the replica 5 to 11% of the output noise power (same runs). Before the reference path of revision 3 it was 1.37 times the core's. ngspice's sum of each device's noise over a lin sweep came out nan for one device's correlated gate noise at ss_hot, so both per-device runs use a dec sweep, which agrees with the lin sweep to 1e-5 where both are finite.

## Drawn tia

The tia (core and replica) is drawn by layout/tia.tcl from the kit's Magic device generators. NMOS devices stand in one row above the ground rail and PMOS devices in one n-well below the supply rail, with a routing channel between them. Each device's source and drain strips are joined by metal2 straps inside its diffusion, a 0.3 um metal3 or metal5 stub runs from each strap and gate bar to the channel, and each net has one metal4 track there. X, Y, OUT, IN and XR get track rows of their own, 1 um from their neighbours. The tall resistors stand in columns at both ends, the two feedback resistors between their mirror arrays and M1, and the replica's input cap at the right. Core and replica mirror each other about the middle, so M1 and its copy are side by side and the mirror arrays are next to them. In the core, M3 and M4 share one diffusion of eight 2.2 um fingers whose drain strips run M3 M4 M3, with a dummy finger at each end. The replica's array holds M3's two fingers between its two dummies, and its M4 stands beside it as a single finger, because a single finger's drain would have to end the diffusion. The replica's load is drawn from XR as two 24.57 um segments and then three 19.78 um segments to VDDA, one generator cell for each length, so that every joint lies between segments of equal length. XT is taken from the joint at the bottom between the two groups and labelled on its metal4 track like the other ports. The metal1 strips cover 30% of the finger width in I1, MC, M3C and the level-shift PMOS, 40% in I2, whose 2.2 um fingers leave too little room between its X strap and the supply drops at 30%, 70% in the core's mirror array, which needs three strap levels in 2.2 um, and 50% elsewhere. A p-tap ring surrounds the cell, and an n-tap strip under the supply rail ties the well. The cell is 137.0 um by 36.8 um (5042 um2 as signoff measures it).

`signoff run signoff/tia.toml` passes DRC, LVS and extraction, and the transimpedance row at every corner (63.0 dBOhm at ff_cold). The extraction (capacitance only) adds 420 fF of wiring, of which IN carries 11.9 fF, X 26.0 fF, OUT 8.4 fF, Y 11.3 fF, XR 22.0 fF and XT 1.5 fF (the extracted netlist of that run, each coupling cap counted on both its nets). OUT's wiring adds 17 fF to N C_OUT. The mirror loop gain of 0.27 at most against 0.7 (stab, every corner) was measured on the previous drawing, where OUT's wiring added 21 fF.

Seven failures were met on the way, each in `signoff run signoff/tia.toml` or `signoff sim` of the named bench:

1. The kit's rsil model adds a contact head at each end of every segment, so a resistor split into segments reads high. Each segment is shortened by the heads' equivalent length (1.29 to 1.34 um a joint, from the model's resistance against length at tt), and the schematic carries the same segments, so that LVS compares like with like and both netlists simulate the drawn resistor.
2. The dummy fingers of the mirror array share its gate bar, so their gate is Y and LVS does not drop them as shorted devices. They are in the schematic too (two 2.2 um devices on Y in core and replica).
3. The first floorplan put 50 fF of wiring on X and gave 0.999 GHz at ss_hot (ac). Most of it was coupling between the metal1 strips of I1, I2 and MC, which ran the whole finger width, and a track that crossed the cell from R at the far end. The strips of those devices now cover 30% of the finger width (50% elsewhere), R's chain starts at the end nearest the rows, IB sits over MF so that Y stays short, and the four signal nets have rows of their own. X came down to 26.8 fF and the bandwidth to 1.036 GHz.
4. The first cut placed the left resistor column 0.4 um from the p-tap ring. The resistor's EXTBlock reaches beyond its poly and came closer to the ring's pSD than the 0.31 um rule allows (KLayout DRC). The resistors start 0.4 um further in.
5. In the redraw for the frozen sizes, XR's track was first packed between the replica's level-shift source and M3's drain, 0.3 um from each, and XR carried 28.0 fF. XR now has a track row of its own (23.9 fF, 22.0 fF with the narrower stubs), because it has no cap of its own any more and its wiring alone loads the replica's loop there.
6. The level-shift PMOS at 0.13 um puts its source and drain strips closer, and IN rose from 12.0 to 12.8 fF. Its strips now cover 30% of the finger width, which gave 12.1 fF.
7. Peaking at ff_cold (ac) was 2.31 dB on the first extraction of the redraw against 1.82 dB on the schematic. Y's wiring carries nearly all of the difference: ngspice on a copy of that run's ff_cold deck gives 1.48 dB with Y's extracted caps left out, and 1.95 dB with only the 3.1 fF between Y and OUT left out. Part of that coupling lies between the long parallel stubs in the channel, so the stubs are now 0.3 um wide instead of 0.4 um. Y fell from 12.2 to 11.3 fF and the peaking to 2.23 dB, still over the plan's budget of 2 dB. A 1 um stub pitch in place of 0.8 um took Y only to 10.9 fF for 5% more width and was not kept.

The rows on both netlists, from `signoff sim` of ac, noise and stab at every corner on the schematic (`--schematic`, no wire loads inside the tia) and on the extraction; both include the top level's wire loads:

| Corner | Transimpedance (dBOhm) | Bandwidth (GHz) | Peaking (dB) | Noise (pA/rtHz) | Least phase margin (deg) |
|---|---|---|---|---|---|
| tt | 64.82 / 64.83 | 1.610 / 1.548 | 1.05 / 1.33 | 5.66 / 5.70 | 65.7 / 62.9 |
| ss_cold | 64.45 / 64.46 | 1.249 / 1.216 | 0.08 / 0.14 | 5.48 / 5.53 | 67.8 / 71.0 |
| ss_hot | 67.54 / 67.55 | 1.065 / 1.027 | 0.24 / 0.39 | 5.77 / 5.85 | 68.6 / 71.8 |
| ff_cold | 62.98 / 62.99 | 2.074 / 1.993 | 1.85 / 2.23 | 5.98 / 6.00 | 58.4 / 54.5 |
| ff_hot | 65.77 / 65.78 | 1.556 / 1.489 | 1.54 / 1.87 | 6.14 / 6.17 | 59.1 / 55.5 |

Each cell gives the schematic first and the extraction second, from signoff sim of ac, noise and stab at every corner on the redrawn tia. Extraction costs 3.5 to 4% of bandwidth and up to 4 degrees of margin, and leaves transimpedance and noise within 1.5%. Bandwidth at ss_hot keeps 2.7% over the row. Peaking rises by 0.3 to 0.4 dB and reaches 2.23 dB at ff_cold, over the peaking row (section Peaking). The replica's loops cross at 0.68 to 0.75 times the core's on the extraction (0.71 to 0.81 on the schematic), against the 10% that the plan budgets, because its feedback resistor, two of the core's in series, carries four times the core's share of capacitance and its load is the damper. The FVF loop crosses 1.76 to 3.2 times above the TIA loop, under the budget of three at tt and the ff corners.

## Bandwidth at ss_hot

The plan asked for 1.10 GHz at ss_hot on the extraction where the other rows allow, because a real photodiode's series resistance and pad cost about 8%. Revision 3 gives 1.065 GHz on the schematic and 1.027 GHz on the extraction (section Drawn tia), 6.6% short of 1.10 GHz and 2.7% over the row. What holds it is M1's current at ss_hot: R carries VDDA - X, so every millivolt that X rises at 1.08 V for the DC window takes current from M1, and the searches of the DC window held the schematic's bandwidth at 1.07 GHz as a bound. Earlier levers, each from hand runs of the ac deck:

- GP1 first had 0.3 pF. X couples into it through the drains of I1 and I2, and the negative feedback that this gives cut the bandwidth to 0.97 GHz. 1.8 pF restores it.
- RF was shortened from 134 um to 128 um, which gives 62.9 dBOhm at ff_cold against the 62.5 that the drawn core needs.

## Peaking

The project's peaking row asks for at most 2 dB at every corner. The extracted tia peaks by 2.23 dB at ff_cold and 1.87 dB at ff_hot (ac bench), so the row is missed at ff_cold. Y's wiring carries most of the rise from the schematic's 1.85 dB (section Drawn tia, failure 7). Three recorded attempts, each a copy of the schematic with signoff sim of ac and ladder at every corner:

| Attempt | Peaking at ff_cold, schematic | Bandwidth at ss_hot, schematic | Least margin |
|---|---|---|---|
| IB 9.6 um instead of 7.2 um, a faster FVF | 1.44 dB | 1.020 GHz | 14.7 mV (ff_hot) |
| MF at L = 0.3 um (8.6 um) | 1.34 dB | 0.975 GHz | 2.9 mV (ss_cold) |
| 4 fF across RF in the core, 2 fF in the replica | 1.49 dB | 1.046 GHz | unchanged |
| 8 fF across RF | 1.15 dB | 1.020 GHz | unchanged |

Each lowers the peaking on the extraction under 2 dB only by taking the bandwidth at ss_hot to within about 1% of the 1.0 GHz row or under it, since the extraction costs 3.5% there, and the first two also cost the DC window. The row stays missed with 2.23 dB, and the bandwidth keeps its margin.

## Resistor currents

The architecture asks that rsil segments stay within the kit's current rating where the kit documents one. The kit's text files and model cards carry none. Its KLayout device library computes the Imax that it shows for an rsil as the width times rsil_ipspec, 2e3 A/m, that is 2 mA per um of width (CbResCurrent in the kit's pycell utilities and rsil_ipspec in its technology file). The same function also computes a contact limit of 0.11 mA a contact (rsilG2_ikspec) and does not return it.

An operating point of the whole receiver at ff_cold, the corner of the largest currents (1.32 V, 0 C, best-case rsil), with every node printed (a hand run of the ladder bench's deck, extracted tia), gives each segment's current from the voltage across it and its drawn squares at 6.02 Ohm/sq:

| Segment | Width | Current | Density | Share of the kit's Imax |
|---|---|---|---|---|
| R of the core (five in series) | 3 um | 2.82 mA | 0.94 mA/um | 47% |
| replica's load (five in series) | 1.5 um | 1.41 mA | 0.94 mA/um | 47% |
| buffer loads | 1 um | 0.52 mA | 0.52 mA/um | 26% |
| RF, core and replica | 0.5 um | 0.19 and 0.10 mA | 0.39 mA/um at most | 19% |
| level-shift degeneration | 0.5 um | 90 uA each | 0.18 mA/um | 9% |
| every filter and reference rsil | 0.5 to 2 um | under 7 uA | under 0.02 mA/um | under 1% |

Every segment is within the kit's Imax. The contact limit, which the kit computes and leaves out of its Imax, is not met in the drawn tia. Counted in build/layout/tia.gds (contacts within 1.5 um of each end of every RES marker, with the kit's KLayout module), each head holds one row of contacts across its width: 8 at 3 um, 4 at 1.5 um and 1 at 0.5 um. At 0.11 mA a contact that is 0.88 mA for R's heads against 2.82 mA, 0.44 mA for the replica's load against 1.41 mA, and 0.11 mA for RF's against 0.19 mA; the level-shift degeneration (90 uA on one contact) is within it. Whether the process holds a head to that figure is not in the kit's text files, and its process specification could not be read on this machine. Heads with more rows of contacts, or R split into parallel strips, are left to the layout of every block; the item is on the pending list.

## Offset

Thirty mismatch samples at tt (hand runs of the operating point with the kit's mismatch models, every other device's mismatch switched off by mm_ok = 0) give these shares of the output sigma:

| Pair | Sigma at the output (mV) |
|---|---|
| M1, core and replica | 6.8 |
| buffer pair | 4.7 |
| MF | 4.5 |
| M4 | 3.1 |
| IB | 2.9 |
| level-shift PMOS | 2.2 |
| M3 | 1.9 |
| RF | 1.8 |
| level-shift degeneration | 0.9 |
| I1, I2, MC, R, buffer loads | 0.2 to 0.6 each |
| shared tia bias, bias block and everything else | under 0.01 |
| all together | 11.3 |

The offset bench of the last CI run's sign-off run gives 10.35 mV sigma over its own 30 samples at tt on the extracted tia of revision 3 (10.67 mV in the run before, and 9.40 mV on the schematic before the tia was drawn). The shared bias lines no longer add offset. The rest comes from the devices that set X directly (M1, MF, M4 and IB through the FVF) and from the buffer pair. Each of them sits on IN, X or Y, whose capacitance sets the bandwidth, so halving their mismatch would need four times their area and cost more bandwidth than ss_hot has. The stretch row stays missed.

Three attempts were recorded, each a copy of the schematic with one group of devices at twice its length (twice its area), run with `signoff sim` of the offset bench at tt (the same 30 seeds, --schematic) and of the ac bench at ss_hot. The unchanged schematic gives 12.4 mV with those seeds and 1.084 GHz.

| Attempt | Offset sigma (mV) | Bandwidth at ss_hot (GHz) |
|---|---|---|
| buffer pair at L = 0.36 um | 10.6 | 1.060 |
| M1 of core and replica at L = 0.26 um | 10.8 | 0.856 |
| MF, M4 and IB of core and replica at twice their length | 10.9 | 1.028 |
| all three together | 6.1 | 0.831 |

Doubling one group's area lowers the sigma by 1.5 to 1.8 mV. For M1 and the FVF devices it costs more bandwidth at ss_hot than the 3.6% that the extraction leaves, the buffer pair costs 2.2% of it, and all three together still give twice the 3 mV of the row. The row is out of reach without a trim, and the schematic keeps its sizes.

## Model

The model (model/budrx.va) is fitted at each corner by the model bench from the extracted tia's AC, noise and wake runs, and then simulated itself. Five failures were met on the way, each in `signoff sim` of the model bench:

1. The fitted transimpedance (1787 Ohm at tt) came out above the drawn RF (1741 Ohm), which the letter's form cannot give with an ideal follower. The FVF's gain from X to OUT is only 0.81 to 0.83, so it is now measured from the same AC run and carried into the letter's equations.
2. The letter's one-pole amplifier cannot reach a Q above sqrt(1 + k A0)/2. Under the planted RF fault the core's Q at ff_cold is 1.45 against a bound of 1.31, and the bench stopped with no figure, which is no catch. The model now takes the plain ZT0, f0 and Q form from the same fit, and prints the letter's A0, gm, C1, input capacitance and N R/RF where they exist.
3. A white and f^2 noise fit over 10 MHz to 1 GHz gave 175 nA to 1 GHz against the core's 182 nA at tt, because it left out the flicker noise below 10 MHz. A 1/f part was added and the fit spans 1 MHz to 1 GHz, which gives 181.9 against 182.1 nA.
4. A `save` line ahead of .noise left the noise analysis with no data, so the core's deck saves every node.
5. OpenVAF collapses a zero-volt branch, and a collapsed IN left ngspice a singular matrix. IN is held at VSS through 1 mOhm instead.

The first cut took the wake time from a transient at 20 uApp and gave t_settle of 8.6 to 12.7 ns, because the 5% band at that light is 4 to 7 mV wide and only the signal's own rise shows in it. The wake bench's figures at 2 uApp put the last unsettled bit near 34 ns, so the sequencer's testbench, which takes its wake from the model, would have passed a READY at 15 ns. The model bench now runs at 2 uApp, where the slow nodes' common drift sets t_settle, and gives 32.5 to 33.4 ns (signoff sim of the model bench at every corner). Steps of 10 ps gave the same figures at ss_hot and ff_hot as the 20 ps steps that it uses.

## Sequencer flow

The sequencer goes through the kit's stock OpenROAD flow (flow/run.sh) and is timed on its routed database one corner at a time. Five failures were met, each in a run of the flow:

1. At 25% utilisation the core was 49 um wide and the stock grid's TopMetal1 stripes did not fit (PDN-0185). A utilisation of 8% gives an 88 um core.
2. set_dont_touch on the RTL's kit cells made the grid step skip their supplies (ODB-0383) and left placement unable to buffer EN (RSZ-3006). It was dropped.
3. Timing-driven placement removed both sg13g2_buf_8 drivers, and EN_A came back as a buf_4 with a 0.80 ns edge at the slow corner. GPL_TIMING_DRIVEN = 0 keeps the drivers, and a 0.5 ns transition limit on FC and EN_A holds them (0.41 to 0.43 ns at slow).
4. The final report step hung for 12 minutes in its picture step after a clock-tree dummy load. A hook ends the step once the database, parasitics and GDS are written.
5. The tree builder, left to find its roots, put buffers on CLK ahead of the pin gate, which would switch at 100 MHz through power-down (finding 6 of the design review). The tree is now built on the gated clock alone, and CLK reaches only the pin gates.

A max delay to an output is counted after its output delay in OpenSTA, so the 2 ns bound from EN to the outputs is written with the output delay added back.

## Logic bench

The sequencer's testbench takes its analog wake from model/params.csv, the largest tau over the corners (11.1 ns at ss_hot), and fails a READY that rises before tau ln 20 after EN or later than 50 ns. READY rises at least 6.67 ns after that point at every phase (make logic).

The first sign-off command for the logic exited non-zero whenever the testbench counted a failure, so under the planted slip ready_early signoff saw a stopped bench and no figure, which is no catch (CI run on the commit that added it). The command (make logic-figures) now prints both counts and exits 0 once each run has ended with its count, and exits 1 only when a run stops without it. The testbenches end with $finish after their counts, because signoff also voids a run that prints FATAL, which is what fc_not_cleared met in the next CI run while the testbench still stopped with $fatal on a failure. ready_early still stops the build, because it leaves the falling count's last stage unused and the synthesis script's check of eleven sequential cells fails, so it stays on the pending list as a listed miss. fc_not_cleared, which drops EN from FC and keeps every stage in use, gives 226 failures in the same bench.

## Comparison without the mirror

The compare bench removes M3, M3C and I2 from the extracted tia by connectivity. I1 and I2 share every net, so I2's fingers are taken by width (39.6 um of the 132 um on X, GP1 and VDDA). D3 is left with about 10 fF of wiring and no DC path, so it gets 1e15 Ohm to VSS. The mirror raises the open-loop gain by 1.1 to 2.4 dB against the 2.7 dB that the letter's Eq. 4 gives for N R/RF = 0.27, and cuts the open-loop bandwidth to 0.39 to 0.49 of the plain core's, more than Eq. 5 gives, because M3C and I2 load X with their drains (runs/compare.md).

## Power-down current at ff_hot

The pd_current row is met with 4.7 uA against 5 uA at ff_hot in the sign-off run of the last CI run, up from 2.03 uA before revision 3; the other corners give 0.07 to 0.30 uA. A hand run of the ladder bench's deck at ff_hot on the extracted tia with EN_A low gives 4.16 uA from VDDA for the analog blocks (the sequencer's 0.41 uA comes on top, section Sequencer power-down current). The largest parts are subthreshold leakage of wide devices whose gates are pulled to their off rails: the level-shift fold's follower (41 um) and its PMOS diode leak 0.87 uA, which the fold's mirror copies into its off pull-down (0.92 uA), the buffer's off switch 0.31 uA, two off pull-ups of the tia bias 0.28 uA each, and the level-shift off switch 0.21 uA. Holding the fold's PMOS gate at VDDA in power-down would take about 0.9 uA of it; that change is not made or run yet, so the row's margin at ff_hot is 6%.

## Sequencer power-down current

The both-edge count has ten flip-flops and a latch where the first cut had four flip-flops. At ff_hot with CLK running it draws 0.41 uA in power-down, all of it leakage (0.014 uA is clock-driven), against a budget of 0.3 uA (hand run of the sequencer's cells). The macro's power-down current stays far under 5 uA, so the budget is exceeded and recorded here.

## Earlier entries

- **Servo latch at ff_hot.** The first servo's PMOS error stage could not turn ILS off with OUTR low, and the tia settled with X at 0.17 V (operating point, ff_hot). The servo is gone.
- **Leak through the split level shift.** A fixed rsil from VDDA to IN stayed connected in power-down and drew 150 to 200 uA. The level shift is now one degenerated PMOS whose gate is pulled to VDDA in power-down.
- **FVF loop cut at M4 alone.** Cutting only M4's gate leaves the loop through M3, X and MF closed, which is positive with a gain far above one. The stability bench cuts every gate on Y together.
- **Replica FVF loop.** The K = 4 replica's OUTR carried a four times longer RF and the servo's gate, and its FVF loop had 26 to 36 degrees. The K = 2 replica has no servo gate and needs no cap on YR (the least margin of every loop is 57 degrees, stab at every corner), so YR no longer needs 40 ns to charge at wake.

## Crossings

The crossings run (`make crossings`, recorded in the runs folder) covers ac, noise, stab, eye and psrr at ff with a low supply at 100 C, ff against worst-case passives at 0 C, ss against best-case passives at 100 C, fs at 0 C and sf at 100 C. Every row is met there. The least margins are at ss with best-case passives at 100 C, where RF is lowest while the devices are slowest: noise 6.37 pA/rtHz, bandwidth 1.17 GHz and 28.5 uA/V of supply ripple at 100 MHz. The least phase margin, 57.3 degrees, is at ff against worst-case passives at 0 C.

## Limiter

The lane (ip/lane.spice) puts the limiter's three blocks behind the front end's buffer, each fed by its own bias units on the front end's reference lines and switched by the lane's EN_A. The threshold block holds the top of OUTP and the top of OUTN. Because OUTP + OUTN is fixed by the buffer's tail, THP - THN is the mean of the top and the bottom of OUTP - OUTN. The limiter's first stage sums two matched degenerated pairs, one on OUTP/OUTN and one on THP/THN, so its output crosses zero at half the received swing, and five resistor-loaded stages with cross-coupled capacitors and an output stage follow. The trim DAC steers binary-weighted units between the first stage's loads. The threshold follows the front end's own offset, so the trim corrects the offset of the decision itself: the first stage's pairs and the holds.

### Failures on the way

1. The first threshold (an amplifier driving a charger from a second stage) settled 2 to 6 mV above the input's top and took over 100 ns to acquire, because the loop overshot and its gain changed about a thousandfold with the charger's current (threshold unit bench, every corner). The present holds use three resistor-loaded stages with a degenerated charger.
2. A PMOS switch that reset each hold to its input during FC injected its charge at FC's fall and left the hold 2.7 mV above the top of OUTN with nothing to bring it down (threshold unit bench, tt). The reset is now a small sink that pulls the hold down against the charger during FC.
3. With a symmetric last stage the charger conducted at balance and the holds crept up to 57 mV above the input at ff_hot. A lift into each load of the last stage keeps the charger nearly off at balance. At 15 uA the holds sat 4 mV under the tops at ss_cold and the lane's eye at 2 uApp there closed to 0.016 UI with a worst bit 0.25 mV from the threshold (limiter bench, ss_cold). At 10 uA, with a sink of a quarter of the current during FC, the same bench gives 0.92 UI and 291 mV.
4. The trim DAC was sized for a first stage of 4 mS, and the first stage has 0.53 mS at tt, so a step came out at 2.4 mV and 5 of 10 samples missed 1 mV at ss_hot (trim bench, first attempt). Halving the unit gives a step of 1.2 mV and a range of 38 mV at tt, and still 2.98 mV at ss_hot and 3.77 mV at ff_hot in 10 samples (second attempt). With the revised holds the sign-off run of the last CI run gives 0.72 mV at tt and 6.77 mV at ff_hot over 30 samples (third attempt). The code nulls the offset at 27 C and 1.2 V, and the holds' dark equilibrium, set where the charger's current meets the bleed, moves with temperature differently in each sample, so the offset drifts by up to 6 mV to 100 C.
5. The limiter's gain chain reaches 0.95 to 1.54 GHz against 2.5 GHz. The kit's gate-drain and gate-source overlap capacitance holds each resistor-loaded stage to about 6 to 10 GHz of gain-bandwidth at this current, and the cross-coupled capacitors are near their limit (15 fF gives 17 dB of peaking at tt). This is the first recorded attempt at the bandwidth row.

### Trim search

The trim bench (benches/trim.py) writes one deck of the front end without the sequencer (benches/frontend.inc), the threshold, the limiter and the trim DAC, with a DC source between the holds and the limiter's inputs. It drives one ngspice process through its pipe: at 27 C and 1.2 V of the corner's process it finds the code bit by bit on the sign of the first stage's output in the dark and takes the nearer of the last two codes, and at the corner's temperature and supply it finds the input at which the first stage's output is zero with the holds at their dark operating point. `reset` restores the deck's temperature, so the temperature is set again after each one. Every run checks that the output at the found code repeats after the corner's settings, which shows that the mismatch draw survived; it repeated to 0 uV in every run so far. The deck feeds the three blocks from ideal sinks of 50, 200 and 50 uA, not from the lane's bias units. A run costs about 44 s of one core.

### Threshold at READY

The holds are released at FC's fall, 10 ns before READY, and approach the tops of OUTP and OUTN from below. The threshold's distance from the middle of the received swing, THP - THN less the mean of the settled one and zero levels of OUTP - OUTN, read from the limiter bench's waveforms at each corner:

| Corner | Swing at 2 uApp (mV) | At FC's fall (mV) | At READY (mV) | 10 ns after READY (mV) | At 20 uApp, at READY (mV) |
|---|---|---|---|---|---|
| tt | 7.34 | 2.43 | 0.73 | -0.13 | 5.85 |
| ss_cold | 7.18 | 3.92 | -0.47 | -0.86 | 5.09 |
| ss_hot | 11.10 | 2.99 | 1.19 | 0.09 | 9.61 |
| ff_cold | 5.43 | 1.74 | 0.41 | -0.15 | 3.79 |
| ff_hot | 8.31 | 0.70 | 0.36 | -0.09 | 4.50 |

At READY the threshold lies within 11% of the swing from the middle at 2 uApp and within 9% at 20 uApp, which is the threshold's entry in the wake budget. The front end's own output is within 5% of its levels at READY, so the decision margin at READY is at least a third of half the swing. The threshold unit bench, which judges the largest error over a PRBS7 period from 10 ns after FC's fall with the band of the threshold's targets (0.3 mV at 2 uApp), gives 1.7 to 2.6 mV and no acquisition within 97 ns at any corner, so the threshold's own targets are not met (pending).

### Steady light and overload

Hand runs of the limiter bench at tt (signoff sim of runs/blocks.toml, limiter_light, and of the limiter bench with ipp = 200u):

| Light | Errors | Horizontal eye (UI) | Worst bit (mV) | Swing at the limiter's input (mV) |
|---|---|---|---|---|
| 20 uApp, no steady light | 0 | 0.906 | 648 | 72.7 |
| 20 uApp over 50 uA | 0 | 0.906 | 648 | 59.7 |
| 20 uApp over 100 uA | 0 | 0.781 | 606 | 25.0 |
| 200 uApp | 0 | 0.500 | 598 | 344.6 |

Steady light unbalances the buffer's pair and lowers the swing at the limiter's input, and the threshold follows the levels. Only tt was run.
