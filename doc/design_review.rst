Design review
=============

The plan was reviewed before design work by readers who had only the specification, the locked limits and the plan, and again after the first whole-circuit runs. The table keeps each fault they showed, its fix, the bench that covers it and what that bench shows now. Cases 14 to 16 come from a second reading of the first plan; cases 17 to 30 from the second round; cases 31 to 45 from the third round, a reading of the built design. Rows 46, 47 and 51 are the project's own, and rows 48 to 50 carry revision 3's cases 46 to 48. Figures are from the schematic, except where a row names the extracted tia. "Hand run" means an ngspice run of the named bench's deck outside signoff; the sign-off run's figures are in the README.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 16 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Now
   * - 1
     - The mirror copies OUT's capacitive load, so the positive loop tends to N·C_OUT/C_X, well above 0.7.
     - serious
     - OUT carries RF and its wiring only, and the buffer reads X.
     - stab (mirror_loop_gain, peak over frequency of the loop cut at M3's gate), every corner
     - 0.28 at most (tt), hand runs of stab at every corner; met.
   * - 2
     - The replica oscillates through its loads, and its noise reaches the differential output.
     - serious
     - A K = 2 replica scaled exactly, with no servo gate on OUTR and half the buffer pair's gate as a cap on XR. The reference follows XR through a fixed 0.5 kOhm and 0.6 pF low-pass.
     - stab (replica_tia, replica_fvf), every corner; noise prints the whole front end's noise
     - Replica loops keep at least 57 degrees. The whole front end's noise is 1.24 to 1.46 times the core's (noise, hand runs at every corner), over the 1.15 budget; see design notes, Noise.
   * - 3
     - Phase margin under 45 degrees at N·R/RF = 0.45.
     - serious
     - N = 2 and N·R/RF = 0.28; C_X counted from the device widths.
     - stab (pm_min_deg), every corner; the ff and wcs crossing outside CI
     - Least margin 57 degrees (core FVF loop, ff_cold), hand runs of stab at every corner.
   * - 4
     - Long-channel M3 and M4 make the FVF too slow; short ones make the mirror ratio drift with drain voltage.
     - serious
     - Short-channel M3 and M4, with the cascode M3C; IB at 50 uA for a faster FVF.
     - stab (core_fvf, mirror_loop_gain), every corner
     - Core FVF margin 57 degrees or more. M3's drain sits 133 mV below (ss_cold) to 105 mV above (ff_hot) OUT (ladder, hand runs), so the cascode bias does not track OUT.
   * - 5
     - A PMOS buffer pair has no input range at ss_cold.
     - serious
     - NMOS pair on X and the reference.
     - eye, every corner; the fs crossing outside CI
     - Tail at least 0.18 V (ladder, hand runs at every corner); eye in the sign-off run.
   * - 6
     - A clocked synchroniser draws more than 5 uA in power-down.
     - serious
     - CLK is gated by EN in kit cells at the pin; synthesis asserts that no other cell sees CLK. The routed sequencer's clock tree is built behind the pin gate only.
     - wake (i_pd_ua), every corner; the flow's netlist, where CLK reaches only the pin gates
     - 0.015 uA (ss_cold) to 2.0 uA (ff_hot) in the wake bench; the sequencer alone 0.41 uA at ff_hot, over its 0.3 uA budget (design notes). The stock tree builder first put buffers on CLK ahead of the gate; the flow now names the gated clock as the tree's root (design notes, Sequencer flow).
   * - 7
     - READY comes one clock edge late, past 50 ns.
     - serious
     - A count of both clock edges with a latch against the runt; READY 40 ns after the first counted edge.
     - wake (t_ready_ns), every corner; logic bench at 40 phases and 45% and 55% duty
     - READY 41.1 to 46.0 ns after EN (wake, every corner); 40.05 to 45.50 ns in the logic bench, 0 failures, and at least 6.67 ns after the model's wake (tau ln 20 = 33.4 ns at ss_hot) reaches 5%.
   * - 8
     - A wake bench with no light passes an early READY.
     - serious
     - 1010 light at 2 and 20 uApp; every bit judged against the settled level of its own value.
     - wake (ready_margin_ns), every corner; pytest of the measure
     - Margin at least 6.7 ns (wake, every corner).
   * - 9
     - The noise margin is thin once copied noise, R's noise and the servo are counted.
     - minor
     - One degenerated level-shift source with 0.25 V or more across its rsil; no servo; shared gate lines behind large filter caps.
     - noise, every corner
     - 5.4 to 6.1 pA/rtHz (noise, hand runs at every corner).
   * - 10
     - Transimpedance at ff_cold holds by only 0.1 to 0.4 dB.
     - minor
     - RF 1.74 kOhm with more open-loop gain, M3 cascoded.
     - ac (zt_dbohm), every corner
     - 62.9 dBOhm at ff_cold (ac, hand run); met by 0.9 dB.
   * - 11
     - Buffer bandwidth and gain budgets disagree.
     - minor
     - RL 360 Ohm; the pair at 60 um for the tia's bandwidth, so the gain is 1.9 to 2.4.
     - eye, every corner; ac prints the buffer's gain (buffer_gain_db)
     - Buffer gain 6.0 to 7.5 dB (ac, hand runs).
   * - 12
     - The power margin is thin.
     - minor
     - R's current budgeted at typical; IB kept at 50 uA.
     - rx (p_active_mw), tt
     - About 8.0 mW at tt from the front end's supply current (operating point, hand run); rx in the sign-off run.
   * - 13
     - The CI time is unproven.
     - minor
     - Offset runs without the sequencer; each bench's wall time at one corner is recorded.
     - the wall time of the sign-off run
     - The whole CI took 30 min 33 s once the model and the flow were added, 25.5 min of it the wake bench at ff_hot. With 20 ps steps in the wake bench (design notes, Wake bench) it took 21 min 16 s on 8 cores (CI run at b4842b3).
   * - 14
     - A READY check on bit swing alone misses a baseline that is still settling.
     - serious
     - Each bit's level is compared with the settled level of its own value, high and low.
     - wake (ready_margin_ns); pytest on a drifting baseline
     - Met (see 8).
   * - 15
     - The wake bench never runs the phase with the earliest READY and the shortest fast charge.
     - serious
     - Enables 0.5 ns before a rising edge, on it, and 0.25 ns before it.
     - wake (t_ready_ns, ready_margin_ns)
     - READY 41.1 ns after the earliest enable (wake, ss_cold).
   * - 16
     - The differential output does not cross zero, and its user is not told.
     - minor
     - Unipolar photocurrent in every bench; both output levels printed; the README states the threshold at half the swing.
     - eye, rx and wake print one_mv and zero_mv; dark_level row
     - Dark level 0.09 to 0.13 mV with no light (operating point, every corner).
   * - 17
     - The reference path holds a start-up error for 100 to 300 ns.
     - serious
     - Shared gate lines, an open-loop level-shift generator, an exact K = 2 replica and a fixed reference filter with no switch.
     - wake (ready_margin_ns), every corner; settle bench and the wake budget in the design notes
     - Output inside 0.36 mV from 33.3 ns (ss_cold) and 34.4 ns (ss_hot) after EN (settle).
   * - 18
     - Supply ripple reaches the output almost unrejected.
     - serious
     - Degenerated level-shift sources referred to VDDA, narrow rsils scaled like the rest, a reference that follows XR to 450 MHz.
     - psrr (project row, at most 50 uA/V at 100 MHz), every corner
     - 19 to 36 uA/V at 100 MHz (psrr, hand runs at every corner).
   * - 19
     - The bias block has no fast-charge path.
     - serious
     - The reference stays live in power-down; the lines run at 200 uA whenever enabled into diodes four units wide; FC shorts every gate filter with dummies.
     - settle; wake
     - Bias line steps at FC fall 0.1 to 0.2 mV (settle, ss_cold and ss_hot).
   * - 20
     - The wake bench starts from part-charged nodes, misses a phase and reads its window's edge.
     - serious
     - Each enable in its own transient from the power-down operating point; three phases; the measure fails when its reference bits are unsettled; power-down current late in 640 ns of power-down; as_printed.
     - wake, every corner; pytest
     - i_pd_ua of 0.015 uA at ss_cold is read as printed (wake, ss_cold).
   * - 21
     - The eye and receive benches skip the wake by waiting.
     - serious
     - Light from 1 ns, EN at 2 ns, one PRBS7 period judged from the first whole bit after READY.
     - eye and rx, every corner
     - Eye in the sign-off run.
   * - 22
     - Bandwidth and noise leave no margin for the drawn core.
     - serious
     - Targets of 1.10 GHz at ss_hot, 62.5 dBOhm and 6.3 pA/rtHz at every corner.
     - ac and noise, every corner
     - The schematic's bandwidth target was missed by 4.5%, but the extracted tia holds every row: 1.036 GHz at ss_hot, 63.0 dBOhm at ff_cold and 6.0 pA/rtHz at ff_hot in the sign-off run on the extracted tia (design notes, Drawn tia).
   * - 23
     - Offset and dark level exceed the 2 uApp signal.
     - serious
     - Shared bias lines, exact replica ratios; each pair's share analysed.
     - offset (stretch), dark level printed by rx and wake
     - Dark level 0.1 mV; offset sigma 11.3 mV of 30 samples at tt (hand run), stretch row missed.
   * - 24
     - Slips in the post scripts pass the tests.
     - serious
     - Every computation moved into budrx.measure with tests of known answer.
     - pytest
     - 38 of 39 one-line slips fail pytest; the one that passes (the 1010 pattern lit on odd bits) is taken up by the two-bit phase search and changes no figure.
   * - 25
     - Records that the runs contradict.
     - minor
     - Pending reasons and datasheet claims restated from the runs that made them.
     - reading the pending list at each review
     - Restated in the README, the datasheet and the design notes; to be read again at the next review.
   * - 26
     - A reference filter opened at READY breaks ready_safe.
     - serious
     - No switched reference filter.
     - wake, every corner
     - Met (see 8).
   * - 27
     - A 30 ns reference filter caps the supply rejection.
     - serious
     - A 0.5 kOhm and 0.6 pF filter (450 MHz); K = 2.
     - psrr; noise of the whole front end
     - See 18 and 2.
   * - 28
     - A rising-edge count leaves a 30 ns wake window, not 50.
     - serious
     - Both edges counted (duty cycle 45 to 55%): READY 40 to 45.5 ns, FC 10 ns before it.
     - wake at three phases; logic bench at every phase
     - See 7.
   * - 29
     - Fast charge leaves the lines off by more than 0.1%.
     - serious
     - No boost on the lines; the level-shift boost at constant density; shorts with dummies; FC and EN_A through 8x buffers.
     - settle; wake
     - GPB step 2.5 mV, GLS 0.3 to 0.5 mV at FC fall (settle, ss corners); errors at READY are common to X and XR.
   * - 30
     - An unfiltered VLS breaks the noise row.
     - serious
     - GLS filtered at about 7 MHz on both sides at once, shorted by FC.
     - noise, every corner; settle
     - Noise met (see 9); GLS 1.9 to 2.2 mV off at READY, common to X and XR.
   * - 31
     - The DC window closes at ff_hot: MC, M3C and the buffer's tail in triode, I1 and I2 with 21 mV at ss_cold.
     - serious
     - OUT held near 0.3 V by a level-shift current that falls with temperature; VCN from a tap on the replica's load so that M1's and M3's drains follow X; a narrower M4; a wider tail; project row headroom (at least 50 mV).
     - ladder (margin_min_mv), every corner
     - Least margin 28.1 mV (M4, ff_hot), 35.3 mV (I1 and I2, ss_cold) and 47.9 mV (ss_hot) on the extracted tia in the sign-off run of the last CI run, 56.3 and 68.0 mV at ff_cold and tt; the headroom row is missed and pending with three recorded attempts (design notes, DC window). The crossing ff_hot_low gives 5.4 mV (runs/crossings.md).
   * - 32
     - The mirror ratio moves from 1.77 to 2.24 with the corner.
     - serious
     - VCN from the replica's tap, so M3's drain follows X; the spread budgeted.
     - ladder (d3_out_mv, mirror_ratio), every corner
     - M3's drain -113 to +59 mV from OUT; M3/M4 1.86 to 2.10 (extracted tia). The comment on M3C is restated.
   * - 33
     - The bias block's reference and sink units run in triode; the unit cascode has 2 mV at ss_hot.
     - serious
     - A reference that splits IREF into a gate diode through two rsils and a cascoded mirror whose cascode drain is the IREF pin; units with 54 um cascodes under their switches.
     - ladder (bias margins, unit_error_pct), every corner; a bench of the bias block's wake
     - Every bias device at least 55 mV from triode; units within 2.5% of 50 uA; the lines settle in 17 to 21 ns from EN.
   * - 34
     - Marginal devices in the tia bias: the VCN source in triode at the ss corners, the fold's copy -15% to +3.6%.
     - serious
     - No source above VCN (the replica's tap); a fold at 6 uA/um with a wide PMOS half; the generator retuned for the copy's error.
     - ladder, every corner
     - Every tia-bias device at least 60 mV from triode.
   * - 35
     - Peaking is bounded by nothing; 2.19 dB at ff_cold with the FVF crossing only 1.6 times above the TIA loop.
     - serious
     - Project row peaking (at most 2 dB); stab prints the FVF to TIA crossover.
     - ac (peaking_db) and stab (fvf_to_tia_crossover), every corner
     - 2.23 dB at ff_cold on the extraction, missed and pending with three recorded attempts (design notes, Peaking); crossover 1.76 to 3.2.
   * - 36
     - The receiver's noise at its outputs is 7.6 to 8.3 pA/rtHz, 1.37 times the core's.
     - serious
     - Reference low-pass near 45 MHz with a ripple path that leads VDDA; project row noise_out (at most 7 pA/rtHz); noise prints the replica's share.
     - noise (out_avg_pa, out_replica_share) and psrr, every corner
     - 5.96 to 6.61 pA/rtHz at the outputs, the replica 5 to 11% of the power, psrr 13 to 29 uA/V at 100 MHz (extracted tia). 7.01 pA/rtHz at the crossing ss_bcs_hot (runs/crossings.md).
   * - 37
     - The replica is not a dynamic copy: its loops cross at 0.58 of the core's.
     - serious
     - XR carries the filter and a damper in place of a cap; stab prints both loops' crossings and their ratio.
     - stab (replica_tia_crossing_ratio, replica_fvf_crossing_ratio), every corner
     - 0.68 to 0.75 on the extraction, short of the 10% budget, because the replica's RF is two of the core's in series (design notes, Drawn tia); its loops keep at least 54.5 degrees.
   * - 38
     - Bandwidth margin with a real photodiode: 0.95 GHz at ss_hot with 330 fF, 30 Ohm and a 20 fF pad.
     - serious
     - 1.10 GHz at ss_hot on the extraction where the other rows allow.
     - ac at ss_hot
     - 1.027 GHz on the extraction, 6.6% short of 1.10 GHz; held by M1's current at 1.08 V (design notes, Bandwidth at ss_hot).
   * - 39
     - A limiter would saturate on the offset.
     - serious
     - Trim DAC and threshold of the limiting post-amplifier.
     - trim, limiter and limiter_ac benches, every corner; trim over 30 mismatch samples
     - The lane decides every bit right at 2 and 20 uApp at every corner on the nominal circuit (limiter bench). The threshold follows the front end's offset, and the trim cancels the decision's own offset to within 0.72 mV at tt, but not at the hot corners (offset_trimmed pending); the mismatch runs with each sample's code are not built.
   * - 40
     - Steady light halves the buffer's margin.
     - minor
     - Stated in the datasheet with the limiter.
     - limiter bench with steady light, hand run at tt
     - 50 uA of steady light under 20 uApp: no error, 0.906 UI, swing at the limiter's input 59.7 against 72.7 mV (design notes, Limiter). Only tt was run.
   * - 41
     - Overload at 200 uApp.
     - minor
     - The overload level stated in the datasheet.
     - hand run of the limiter bench at 200 uApp, tt
     - No error through the limiter, with a horizontal eye of 0.50 UI (design notes, Limiter). Only tt was run.
   * - 42
     - One lane's events in its neighbours.
     - serious
     - Per-lane bias units behind the shared reference.
     - lanes bench
     - Not built: later work.
   * - 43
     - The ready_early slip stops synthesis, so the logic bench gives no figure.
     - serious
     - The RTL testbench runs without the synthesised netlist, and a stopped synthesis counts as one failure.
     - faults group (ready_early)
     - make logic-figures on a patched copy prints failures = 336 (335 from the RTL testbench and one for synthesis); fc_not_cleared 226.
   * - 44
     - Six slips in the post scripts pass the tests.
     - serious
     - Tests run each post script's main on small synthetic waveforms of known answer, with relative tolerances.
     - pytest
     - Each of the six slips fails at least one test (window edge, the band's width and its lower edge in post_noise, the sign of OUTP - OUTN in post_wake, READY's time base in post_settle, the margin's sign in the model bench). Of 22 further slips 17 fail; the five that pass are edges (> for >=) that change no figure on realistic data. Eight slips in the ladder's measure each fail a test.
   * - 45
     - Records that disagree with runs.
     - minor
     - READY 40 to 46.5 ns; the README says why signoff sim reads 'met on the schematic'; the wake bench prints t_ready_ns and ready_margin_ns first; make stops on an unknown CORNER; runs/crossings.md and the plots name their generator; the bias block's FC port removed.
     - reading at the next review
     - Restated in the README, the datasheet and the design notes; to be read again at the next review.
   * - 46
     - The rsil segments' currents are not compared with the kit's rating.
     - minor
     - Every segment's current and density at ff_cold against the Imax of the kit's device library, 2 mA per um of width (design notes, Resistor currents).
     - hand run of the ladder deck at ff_cold, every node printed
     - 0.94 mA/um at most (R and the replica's load), 47% of the kit's Imax. The contact limit that the kit computes and leaves out of its Imax (0.11 mA a contact) is exceeded 3.2 times in R's and the replica load's heads and 1.8 times in RF's (contacts counted in the GDS); open, on the pending list.
   * - 47
     - Power-down current at ff_hot has 6% margin.
     - minor
     - None yet; the fold's PMOS gate held at VDDA in power-down would save about 0.9 uA (design notes, Power-down current at ff_hot).
     - wake (i_pd_ua), ff_hot
     - 4.7 uA against 5 uA in the sign-off run of the last CI run; 4.16 uA of it from the analog blocks (hand run of the ladder deck with EN_A low).
   * - 48
     - Revision 3's case 46: the limiter's gain cannot reach its swing, and a 1.5 GHz limiter closes the eye.
     - serious
     - Gain of at least 42 dB and bandwidth of at least 2.5 GHz, the worst bit judged 200 mV from the threshold.
     - limiter_ac and limiter benches, every corner
     - Gain 41.4 dB (ss_hot) to 51.1 dB (ff_cold) and bandwidth 0.95 to 1.54 GHz, both rows pending. The lane's worst bit still sits 291 mV or more from the threshold at every corner (limiter bench).
   * - 49
     - Revision 3's case 47: thresholds that decide wrongly with steady light or over PRBS7 runs.
     - serious
     - The mean of a top hold of OUTP and a top hold of OUTN, which is the mean of the top and the bottom of OUTP - OUTN because the buffer's tail fixes their sum, released at FC's fall.
     - limiter bench, every corner; threshold unit bench; steady light by hand at tt
     - No decision error at any corner or at 50 and 100 uA of steady light; at READY the threshold lies within 11% of the swing from the middle. The holds' own attack, droop and acquisition targets are not met (pending).
   * - 50
     - Revision 3's case 48: a trim searched at every corner, where TRIM is written once.
     - serious
     - One code per sample found at 27 C and 1.2 V of the corner's process, judged at the corner's temperature and supply in the same run.
     - trim bench, 30 samples, every corner
     - 0.72 mV at tt, 1.16 at ss_cold, 1.99 at ff_cold, 3.59 at ss_hot and 6.77 mV at ff_hot, worst of 30 samples in the sign-off run of the last CI run; three recorded attempts, pending.
   * - 51
     - 1 pF on IREF, steady light on IN in power-down, or EN high while the supplies ramp.
     - moderate
     - README and datasheet state each condition.
     - wake deck copies by hand (ss_hot, ss_cold, tt)
     - Each misses its row; not in CI.
