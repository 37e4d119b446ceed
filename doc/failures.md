# Design failures

Each failure met while designing the channel is kept here with its cause and fix, newest last.

## 1 Anti-alias droop at ss_cold

The first anti-alias sizing came from an ideal two-pole RC estimate and read 0.243 dB of droop at 254.1 Hz at ss_cold, against 0.2 dB. The two sections loaded each other, and the rppd substrate capacitance of the second resistor (3.0 pF) had been left out. The cell was resized with the kit's models in the loop, with a second section of much higher impedance than the first, and now reads 0.189 dB (passives bench, ss_cold).

## 2 Smoothing pole below its budget at ss_cold

The smoothing RC's pole reads 1.356 kHz at ss_cold against a budget of 1.5 to 2.0 kHz (passives bench). rppd and cap_cmim each move by about 10 % between ss_cold and ff_hot, so the RC product spans 1.46 times, and the budget spans only 1.33 times. The pole was placed just under 2.0 kHz at ff_hot so that the 12 dB at 8.064 kHz holds at every corner (12.44 dB at ff_hot). The low pole at ss_cold only delays the tone, which no row judges, so the budget miss stands and is recorded in the datasheet.

## 3 Ripple fit on a quiet rail

A rail with no ripple fitted to about 1e-17 V rather than to zero, so a guard that tested for exactly zero would have let a wrong column read as a very high supply rejection. The fit now fails the run when the rail's ripple is under 1 uV or the output's under 1 nV.

## 4 Ripple fit with a mode at the ripple frequency

A condition-number limit of 1e9 let a decaying mode at the ripple frequency itself through (about 7.9e5), where the ripple and the mode cannot be told apart. The limit is now 1e4 on normalised columns. The ladder's three modes give about 17.

## 5 Whole-channel transient stops in ngspice

Every whole-channel transient of the first cut stopped with "timestep too small" at the release of reset or at a clock edge. The node that ngspice names (always ibias here) is only the first node in its list that failed to converge, so the message does not locate the fault. The first session's scratch runs are summarised in the next paragraph; the runs of this issue follow it, one line each, all at tt from the operating point unless stated.

The first session ran the start-up deck with reltol 1e-3 and 1e-4, chgtol 1e-16, abstol 1e-11 to 1e-13, gmin 1e-10 and 1e-13, vntol 1e-5 and 5e-5, rshunt 1e10 to 1e12, cshunt 1e-16 and 1e-15, itl4 50, trtol 1, 14 and 30, trap, KLU, minbreak 1e-11, maximum steps of 0.5, 1 and 4 us, and with several blocks replaced by ideal stand-ins; only ideal OTAs, ideal switches everywhere, or the kit's PSP gate current off (swigate 0) ran 6 ms.

Runs of this issue, on scratch decks (one ngspice thread each):

| Run | Outcome |
|---|---|
| One integrator (V1, its switches, OTA, bias, first-cut clkgen), 5 ms, gear, reltol 1e-4 | ran; 5,400 iterations per clock, most of them the clock generator |
| Channel with bench phases (timed sources through kit inverters), first-cut reset, 2 ms, gear, reltol 1e-4 and 1e-3, tt and ss_cold | ran; 2,640 and 1,350 iterations per clock at tt |
| The same, trap, reltol 1e-3 | stopped at 500.8 us, just after release |
| The same, trap, gate current off (all six corner libraries from the scratch copy) | ran 1 ms |
| Channel with bench phases, outputs shorted in reset but the OTA's sense node still held at vcmo | stopped at 66 us (trap) and 68 us (gear), in reset |
| Ladder, bias and bench phases only, same reset | stopped at 68 us; ran with gate current off, with ideal bias voltages, with only vcmi and vcmo ideal, or with only the current biases ideal |
| Same, saved waveforms | the operating point had every OTA output at 1.15 V, because the sense node sits where rshunt and leakage put it; at the first p2 edge the outputs slewed down and dragged vcmi to -0.14 V and vcmo to 0.10 V through the integrating capacitors |
| Same with each output switched onto its OTA's sense node in reset (section 6) | ran 1 ms with trap and gear, gate current on; outputs within 9 mV of vcmo from the operating point on. Kept as the reset of the channel |
| Whole channel with the rebuilt clock generator, gear, reltol 1e-3, 1.6 ms | stopped 10 ns into the tenth rising clock edge |
| The same with trap, with reltol 1e-4 and chgtol 1e-16, with 2 ns clock edges, or with abstol 1e-9 and vntol 1e-5 | ran 1.6 ms |
| Trap to 4.5 ms at tt, and the tone and ripple decks at all three corners | stopped at 4.21627 ms, exactly 34 clock periods, in the ripple deck at every corner and in both decks at tt; the tone deck stopped earlier at ss_cold (2.79 ms) and ff_hot (1.15 ms) |
| The same with the clock period 124.008 us, or with the clock delayed by 1 us | ran 4.5 ms |
| The same with a repeating PWL clock | stopped at 4.21627 ms |
| Saved waveforms of the trap stop | every PSP gate-resistance node and the phase lines alternated by 20 to 36 mV from step to step, undamped trapezoidal ringing of picosecond time constants under 4 us steps |
| Start-up deck, trap | stopped at 20 us in the supply ramp; ran with gate current off, and with gear |
| Tone deck, gear, every clock corner listed, reltol 1e-3 | stopped 40 ns after the tenth rising clock edge (1.24012 ms), while the hold delay resolved |
| The same with gate current off | ran 1.3 ms, 13,573 iterations |
| The same with itl4 100 | stopped at the same instant |
| The same with abstol 1e-9 or 1e-10, with vntol 1e-5, with a 1 us step limit, or with reltol 1e-4 | ran 1.3 ms; abstol 1e-10 took 12,938 iterations |
| The same with backward Euler (gear, maxord 1) | ran; with abstol 1e-10 added it stopped at 1.12574 ms |
| Tone, supply_ripple and startup at all three corners, gear, abstol 1e-10 | supply_ripple at tt and ff_hot and startup at ff_hot ran whole; tone stopped at 7.85 ms (tt) and 5.27 ms (ff_hot), supply_ripple at 3.78 ms (ss_cold), startup at 20 and 28 us in the ramp (tt, ss_cold), before the ramp was listed |
| Start-up deck, gear, abstol 1e-10, 150 us | stopped at 20 us; ran with the ramp listed in 20 segments, with a 0.5 us step limit, or with gate current off |
| Start-up deck with the listed ramp, 8.1 ms, all three corners | ran at ff_hot; stopped at 58 us (tt) and 71 us (ss_cold) |

Three causes were found and cured in the circuit or the bench: the first-cut reset (section 6), a repeating clock source that wraps at the 34th edge (section 14), and trapezoidal ringing, for which gear integration stays. A fourth is not cured: with the kit's gate current on, runs still stop at clock edges or in the supply ramp, at instants that move with every solver option, and no run with the gate current off has stopped. Three recorded attempts (the reset, the listed clock with gear and tolerance changes, and the segmented ramp) did not remove it, so the channel rows stand pending with a reason that starts with 'tool:'. The installed kit's MOS model is PSP 103.6, and the kit's maintainers later moved to PSP 103.8.2 to cure such convergence failures. The configuration keeps gear, reltol 1e-3 and abstol 1e-10, the set with which most runs completed, and `make standin` records the channel's figures with the gate current off. `make repro-stop` keeps both reproductions (doc/records/repro_stop.txt).

## 6 Common-mode sense held during reset

The first-cut OTA connected its common-mode sense node to vcmo while rst was high, which opened the common-mode loop, and the ladder's output reset switches tied every OTA output to vcmo. In the operating point the sense node then sat where rshunt and gate leakage put it, the outputs started near the upper rail, and the first clock edges dragged vcmo down (0.06 V in reset at ss_cold) and vcmi below ground. Each output is now switched onto the OTA's own sense node in reset, which closes the common-mode loop at DC through the error amplifier, and the ladder shorts each output pair. The operating point in reset is then defined, the integrating capacitors hold zero differential charge, and the outputs sit 7 to 10 mV below vcmo from the start (cm_release_mv of every transient bench).

## 7 OTA gain without boosting

A plain folded cascode gave about 55 dB of DC gain, because sg13_lv NMOS gm times ro is about 30 at the 0.15 V or less that the sinks and cascodes have at 1.08 V. The NMOS cascodes are now gain-boosted by small PMOS-pair amplifiers referenced to vbnc, which gives 68.5 to 76.3 dB over the corners (ota_loop).

## 8 OTA supply coupling

The first bias gave -64 dB of input-referred supply coupling, because the vbnc follower's drain sat on vdd. A cascode on that follower, a wide cascode on the vbpc sink, a regulated cascode on the vbp mirror and a cascode on the OTA tail brought the mismatch spread of ota_loop (tt, 8 samples) to -84.8 to -89.2 dB.

## 9 Mirrors scaled by width

Width-scaled copies of the unit bias devices were off by 10 to 14 % (NMOS W 0.5 um gave 0.45 uA and W 2 um gave 2.29 uA at L 2 um). Every bias copy is now a multiple of the unit device by m only.

## 10 Switch on-resistance at ss_cold

A transmission gate of 0.3 um devices read 688 kOhm near 0.55 V at ss_cold, over the 660 kOhm budget, because both devices are near threshold at mid-rail at 1.08 V. The devices are now 0.5 um wide, which gives 316 kOhm (sw_block).

## 11 Comparator hysteresis

The first comparator gave 7.8 mV of hysteresis instead of about 20 mV, because in the latched state the off side of the load sits at vdd and shifts the short-channel pair's current toward the trip point. The pair is now 2 um long and the cross-coupled ratio 4.9/3, which gives 18.6 to 25.0 mV over the corners (comparator_block).

## 12 Clock generator delays and simulation cost

The first-cut generator made its gap and lead from starved inverters 10 um and 20 um long with 10 by 10 um capacitors, which ramp for hundreds of nanoseconds. It gave at least 120 ns of lead and 247 ns of gap at ff_hot, but on its own cost about 5,000 Newton iterations per clock period at reltol 1e-4, most of the channel's cost. It is replaced (section 13).

## 13 Clock generator rebuilt from gate delays

A NOR latch with minimum-length drivers alone gave 0.7 ns of gap and 1.1 ns of lead at ff_hot, against 10 ns and 5 ns. Each phase now has a lead delay of two inverters 4 um long, fed from the early line, and the latch input of the other phase waits for the late line through a hold delay of two inverters 6 um long; each delay is squared by a short inverter before it drives a line or the latch. The block bench reads 18.5 ns of gap, 7.0 ns of lead and 0.79 ns edges at ff_hot, 1.25 ns edges at ss_cold and 0.03 uW at tt (clkgen_block). Its edges are timed in a second run at a 2 MHz clock with a 20 ps step limit, because the solver's own steps at 8.064 kHz resolve a 1 ns edge only to a few nanoseconds. The generator still costs 790 to 1,040 Newton iterations per clock period on its own bench, against a budget of 150: each clock edge sets off about twelve switching events in sequence, and the solver spends about 90 accepted and 50 rejected steps on them. That budget is missed (section 16). The same bench on the release with the drawn array reads 1,478, 1,604 and 1,365 iterations per clock at tt, ss_cold and ff_hot; the 790 to 1,040 recorded earlier was not reproduced, with or without the 15-digit records.

## 14 Bench clock wrapping at the 34th edge

With a pulse clock of period 1/8064 s and trapezoidal integration, the ripple deck at every corner and the tone deck at tt stopped at 4.21627 ms, exactly the 34th rising edge, as the first session's gear runs at reltol 1e-4 had; a repeating PWL source stopped at the same instant, and a period of 124.008 us or a 1 us delay moved the stop away. Both sources place the time in the period with a floor(), which at that edge rounds down to the previous period, so no breakpoint is set at the end of the rising edge and the solver steps across it. Summing the periods in double precision, as the source does from breakpoint to breakpoint, gives the first such round-down at the 34th period. The benches now take their clock from benches/clock.inc, a PWL that lists every corner up to 52 ms and is written by scripts/clock_pwl.py (tests/test_clock.py holds the two equal).

## 15 Supply ramp taken in one step

The start-up deck's straight 100 us ramp let the solver take 4 us steps while the clock generator's latch and the bias resolved at a few hundred millivolts of supply, and the run stopped at 20 us (tt). The same straight ramp is now listed in 20 segments, whose corners are breakpoints; in a 150 us scratch run it then completed with fewer iterations (2,168 against 2,428 with a 0.5 us step limit). The whole 8.1 ms runs still stopped later in the ramp at tt and ss_cold with the gate current on (section 5), and the listed ramp stays because it also serves the stand-in.

## 16 Simulation cost over budget

The budget is 600 Newton iterations per clock period on the whole channel at every corner. The channel reads 1,150 to 1,340 with the kit's models where a run completes (startup at ff_hot, supply_ripple at tt and ff_hot) and the stand-in figures of doc/records/standin.txt with the gate current off. The clock generator alone costs 790 to 1,040 on its own bench; with phases from timed sources the rest of the channel cost about 590 at reltol 1e-3. The budget is missed and recorded in the README's run-time section; each bench's time limit is set from the measured rate.

## 17 Output common mode 10 mV below vcmo at ff_hot

Every OTA's output common mode sits below vcmo by 4.7 mV at ss_cold, 7.2 mV at tt and 9.6 mV at ff_hot, in reset and in operation alike (cm_release_mv of every transient bench, stand-in and kit models agreeing). The error amplifier of the common-mode feedback returns its current through a diode to the top current sources, so the loop has no integrating node, and the output common mode must move until the amplifier's current split matches what the folded branches need. With roughly 15 uS of gm in each device of the error pair (0.5 uA in weak inversion, an estimate not simulated), a systematic mismatch of a few tenths of a microampere accounts for the error. The startup row's 20 mV band holds at every corner, but the 10 mV release criterion of the plan holds at ff_hot with 0.4 mV to spare, settle_10mv_ms reads the whole run there because later samples cross 10 mV, and the mismatch samples of supply_ripple at tt read -1.8, -11.6, -10.2 and 9.0 mV at release, two of them past 10 mV. Not mended yet: a larger error-pair current or a mirror ratio centred on the folded branches' need would halve it, and either change must be checked against the common-mode phase margin (58.3 deg worst).

## 18 Solver tolerance against the supply-rejection figure

The configuration runs at reltol 1e-3 with abstol 1e-10, against 1e-4 with the default abstol (make record-reltol, stand-in at tt). The tone figure moved from 1.0987 to 1.0555 %, 0.04 percentage points, inside the 0.1 % allowed. The supply rejection moved from 106.2 to 101.8 dB, 4.5 dB, against 0.5 dB allowed: the nominal channel is symmetric, so its output ripple is 0.12 to 0.20 uV on a 25 mV rail, the size of the solver's own error. At reltol 3e-4 the two figures read 1.0273 % and 103.7 dB, with the ripple's phase turned by half a turn, so no tolerance looser than 1e-4 resolves the nominal channel's ripple to 0.5 dB. The tolerance therefore misses that criterion, and 1e-3 is kept because 3e-4 and 1e-4 cost 2,142 and 3,019 iterations per clock period against 1,366. Not yet run: the comparison on the mismatch samples, whose ripple (49.7 to 72.8 dB of rejection) lies well above that floor.

The same record at rshunt 1e13 (make record-rshunt) moved the tone figure from 1.0555 to 1.0472 % and power not at all (51.099 uW), but the first OTA's average input common mode from 268.0 to 271.3 mV: 1 TOhm draws about 0.3 pA from each summing node, which the switched capacitors return only a little each clock. No row reads that figure.

## 19 Drawn capacitor array

The array (layout/cap_array.tcl) places 194 unit and fractional cap_cmim devices and 94 dummies on a 16 by 18 grid of 15.625 by 21.2 um. Top plates are routed on TopMetal1 only, over Metal5 vss strips, and each row of units can reach only two top-plate tracks, so each pair of rows serves two top-plate nets. The placement therefore groups capacitors by their top-plate net, and the one-unit capacitors (cd1, cq21, cq45, cc53, cd5, each half) sit up to 74.6 um from the array centre, against 1.2 to 33 um for the larger ones. Neighbouring units of different nets across the 0.6 um column gap couple up to 1.69 fF from a summing node to another integrator's output (v1_sumn to i2_outn). Extracted, the ratio of each capacitor to its integrating capacitor is off the design by 0.088 % at tt, 0.067 % at ss_cold and 0.115 % at ff_hot, against the plan's 0.1 %, mostly from 0.50 to 0.68 % of routing capacitance in parallel with each capacitor. The ladder built from these capacitances is flat to 0.51 dB at every corner against 1.0 dB (array_ratios), so the row holds with 0.49 dB to spare; the ratio budget at ff_hot and the placement of the one-unit capacitors stand in signoff/pending. A Metal5 vss line between columns would cut the cross-coupling for 1.4 um more pitch, and TopMetal2 crossings would let the one-unit capacitors move inward.

Two faults were met while drawing it. Saving the cell by path renamed it, and signoff found no cell cap_array in the GDS; the script now changes into build/layout before it saves. Gaps in the Metal5 cover beside the array let the Metal4 bottom-plate buses couple to the top-plate spines through it; a solid cover brought v1_sumn's coupling from 5.4 to 4.2 fF.

## 20 Blocks at the crossed corners

`make record-crossed` runs every block bench and startup at slow and cold at 1.32 V, fast and hot at 1.08 V, and at the passives crossed against the transistors (doc/records/crossed.txt). The first record found:

| Finding | Crossing | Cause | Action |
|---|---|---|---|
| ota_loop printed a common-mode margin of 0 for all ten stages | ss_cold_hv | the loop gain's g was read from a separate operating point; with 1 - g*m near 5e-4 its 0.1 % difference flipped the sign of the loop gain at 1 Hz | g is read from the common-mode run's own operating point; ss_cold reads 58.3 deg as before |
| comparator_block stopped with "timestep too small" at the latch flip | ss_cold_hv | the kit's gate-current model (section 5) under 0.5 us steps | threshold run held to 0.2 us steps; hysteresis at ss_cold moves 18.608 to 18.617 mV |
| anti-alias attenuation at 7.81 kHz 19.96 dB against 20 | ss_passive_bcs | rppd and cap_cmim both low | both capacitor pairs 0.5 % larger; droop at ff_passive_wcs then 0.197 dB against 0.2 |
| vcmi 0.301, 0.243 and 0.312 V against 0.25 to 0.30 | ss_cold_hv, ss_passive_bcs, ff_passive_wcs | vcmi is ibias mirrored through rppd; rppd spreads 1.29 to 1 over the crossings against the window's 1.20 | listed; tail headroom is larger than at ss_cold at every crossing (354 mV at ss_cold, 417 to 748 mV at the crossings), and a cure sets the string current across an rppd resistor so that vcmi becomes a resistor ratio |
| smoothing pole 2.02 and 1.33 kHz against 1.5 to 2.0 | ss_passive_bcs, ff_passive_wcs | RC spread 1.52 to 1 against the band's 1.33 | listed with section 2 |
| output common-mode error at release -10.39 mV | ff_hot_lv | section 17 | listed with section 17 |
| startup stopped in the supply ramp at 66 and 81 us | ss_cold_hv, ss_passive_bcs | section 5 | listed |

## 21 Records printed with ten digits

With the extracted array, the supply_ripple run at tt completed but its record held two rows printed at the same time, 13.0208533 ms, because steps of 0.1 ps near a clock edge need more than the ten digits that the run set. The ripple fit refused the record, as it must. The benches now print 15 digits (`set numdgt=15` in the configuration's init lines).

## 22 Stop instants with the extracted array

With the drawn array in place of the schematic array and its wire-load estimates, the tone run at tt stopped at 1.13 ms instead of 7.85 ms and mismatch sample 2 of supply_ripple at 1.37 ms instead of 11.1 ms, while supply_ripple at tt now completes. The stops remain those of section 5.

## 23 Short steps and densely listed clock edges

A fourth attempt at the stops of section 5 ran on a scratch copy of the schematic-array channel. A 2 us or 1 us step limit left the start-up ramp stop at tt in place (58.0 and 58.5 us), and 0.5 us let that run complete (1,744 iterations per clock) but moved the other stops to clock edges (startup at ss_cold 2.29 ms, tone at tt 10.42 ms, supply_ripple at ss_cold 9.24 ms). Slower 50 ns clock edges made the stops come sooner. A replay of one stop showed a quiet last point 15 ns into a clock edge, then a step of about 20 ns across the switching of the bench's clock buffer whose first Newton attempt failed, and no shorter step converged after it. Listing every clock edge in 2 ns segments with its level repeated for 100 ns after it, with 0.5 us steps, let startup at ss_cold and the whole tone run at tt complete (1.08 % by the edge measurement on a copy of the record, 2,664 iterations per clock, 49 minutes) and tone at ff_hot run past its old stop. `make record-dense` keeps the set-up as a record target outside CI (scripts/clock_pwl.py --dense, benches/dense.toml). Its run with the extracted array (doc/records/dense.txt, 4,516 s on 8 cores) completed tone at tt (1.12 %, 51.1 uW, 2,682 iterations per clock), every supply_ripple run (69.7, 67.8 and 49.7 dB at tt, ss_cold and ff_hot, and 52.1 to 66.7 dB over the four mismatch samples) and startup at tt and ff_hot (0.12 ms), but stopped tone at ss_cold at 22.6 ms and at ff_hot at 15.2 ms, and startup at ss_cold at 39 us in the ramp. The tone run at ss_cold completes with the signed-off benches, so no one set-up completes every run. The set-up costs 2,600 to 2,900 iterations per clock, about twice the signed-off benches, which would take CI past its time on two cores, so the configuration keeps the signed-off benches and the rows stay pending.

## 24 Supply rejection with the extracted array

The supply rejection at tt fell from 98.3 dB with the schematic array to 60.4 dB with the extracted one, and at ff_hot from 98.2 to 46.2 dB; ss_cold reads 70.4 dB. The row still holds, by 6.2 dB at ff_hot. The extracted array couples the two halves of the ladder unequally: the largest couplings between nets of different integrators are 24 fF (v1_sump to v5_sumn against 0 fF for v1_sumn to v5_sump) and 21 fF (v5_topp to v3_sumn), from the nested TopMetal1 spines, while the capacitors' own halves agree within 0.043 %. Both ends of those couplings sit at the input common mode, which carries the rail ripple that reaches vcmi, so the path by which the ripple becomes differential has not been isolated yet. Not yet run: the channel with the array's inter-net couplings removed, which would tell whether the spines are the cause. Spines ordered so that each p net and its n net lie in mirror positions would make these couplings equal on both halves.

## 25 Model match on the tone bench's stops

The model_match bench runs the tone bench's deck for 15 ms on transistors, and the run stops with "timestep too small" exactly where the tone bench does, at 7.86 ms at tt and 1.16 ms at ff_hot, so the row has a figure only at ss_cold (6.0 us against 100). The stops are those of section 5. On the tone records that `make record-dense` leaves, `make record-match` pairs the edges with the model at 11.3 us at tt and 7.5 us at ss_cold; its ff_hot record ends at 15.16 ms, short of the 15.5 ms that the window needs. The row stays pending under 'tool:'.

## 26 Model comparator dropped an edge decided just before a clock event

The first decoder run through the channel model missed the 203.5 Hz tone: one rising edge in about eleven periods was lost, and the eight-period counts read 11,137 and 11,146 cycles against 9,907. The model plans each threshold crossing of the smoothed output at a clock event and withdraws the plan if the next event comes first, but it withdrew the delayed output edge as well when the crossing fell within the comparator's delay before that event. The decision now changes at the crossing and the output follows it through a delayed assignment that is never withdrawn; a test moves the rising delay by 100 us and checks that every rising edge, and no falling edge, moves by exactly that.

## 27 Decoder flow

With a clock-tree buffer distance of 100 um the root buffer drove all 16 leaf buffers of the decoder's core, against the library's fanout limit of 8; 50 um mends it. The first timing script left tone without an input delay, so OpenSTA reported the synchroniser's first stage as unconstrained; tone now has an input delay of 0 on clk besides its 10 ns bound. The router's own rule check warns that it cannot check the via enclosure rules that the platform writes without a cut class, and both timing corners read one nominal extraction, so those two parts stay listed in `signoff/pending`.

## 28 Switches at vcmi

The top-plate, summing-node and reset switches sit at vcmi, where the PMOS of the transmission gate never conducts, so they became an NMOS switch with two half-size dummies (xschem/swn.sch). The first wiring drove the dummies from the early complements p1eb and p2eb. clkgen makes each early phase from its complement through one inverter, so p1eb rises about 1 ns before p1e falls (a scratch clkgen run at ss_cold with 200 fF on each line), and the dummies filled partly through the switch that was still closed: the sw bench read -0.097, -0.038 and -0.153 fC at tt, ss_cold and ff_hot (qinjn_early_fc), no better than the transmission gate. The dummies now take the late complements p1b and p2b, which rise about 7 ns after the early phase falls, and inject 0.012, 0.004 and 0.025 fC (qinjn_late_fc). The reset switches keep rstb, which rises with rst's fall. p1eb and p2eb now drive nothing in the ladder.

The sw bench's open leakage was mostly rshunt. With 1 TOhm from every node, the source of the open switch also fed 0.25 pA into the node, which at tt is the size of the leakage itself (0.014 pA was printed against 0.264 pA of leakage). The bench now subtracts the current of a bare reference source held at the same voltage, and the figure does not move with rshunt at 1e13 or 1e16.

The ladder's output-pair reset shorts (xr1o to xr5o) were to be removed if the OTA's own reset switches, which join each output to the common-mode sense node, held the outputs alone. The nominal channel is symmetric and reads no differential output at release either way, so scratch runs of the tone deck put 3.3 mV of offset in series with every OTA input and ran to 0.6 ms. The worst differential output at release read 0.214 mV with the shorts and 0.643 mV without them at tt, and 8.9 mV against 25.8 mV at ss_cold, where the two series transmission gates through the sense node reach 320 kOhm near vcmo. The shorts stay, and they cost no iterations (1,250.8 against 1,249.6 per clock period at tt).

## 29 Mirrored array wiring

The array was redrawn so that turning it 180 degrees about its centre gives the same drawing with every p net and its n net exchanged (section 24). The first symmetric drawing read no p/n asymmetry but a worst ratio error of 0.104 to 0.111 % at tt, on CC31 against CA_V1: in the row shared with v3_sum, v1_sump's track ran along ten CA_V3n units whose bottom plate, v3_outn, is also CC31p's, and each added about 0.15 fF to CC31. Nets whose capacitors share bottom plates are now packed from their own exit ends, which brought that ratio to 0.00 %. CIN against CA_V1 then read 0.094, 0.072 and 0.121 % at tt, ss_cold and ff_hot, because CIN's 7.2 um fractional unit carries more wiring for its capacitance while CA_V1's units, alternating with the other half, had no neighbour of their own net. Metal5 vss lines between the columns made no useful difference and were taken out; giving every unit in rows that hold both halves exactly one neighbour of its own net brought the worst to 0.075, 0.061 and 0.099 %.

Two faults of the drawing were met on the way. A general rule for the track that a dummy ties to picked the upper track in the ring row above the array, where no vss strip runs, and LVS failed on unconnected dummy plates; rows with both tracks free now have their own tie rule. The column boundaries lie 2.5 nm off the 5 nm grid, so snapping left 5 nm slivers in the vss via stacks that differed from their mirror images; every offset from a boundary is now an odd multiple of 2.5 nm, and a KLayout XOR of the metal and MIM layers against the turned drawing is empty (a scratch script, not committed).

## 30 Common-mode feedback with gain in its error stage

The error pair of the common-mode feedback was loaded by two diodes, a gain of about one, so the folded branches' current mismatch reached the output common mode almost undivided: over the characterisation's 20 seeds at tt the error at rest had a mean of -8.3 mV and a sigma of 8.1 mV. MD2 is now a mirror load (gain about 50 at ctrl) whose gate is tied to the diode side through two long MOS devices of 1.8 to 3 MOhm and to ctrl through CZ (3.5 pF), so it acts as a diode above 15 to 25 kHz and ctrl adds no second pole at the loop's crossover. The error pair is 2/8 um (1.4 mV of offset sigma). ota_loop reads -0.05, -0.06 and -0.12 mV at rest at tt, ss_cold and ff_hot and a common-mode margin of at least 61.97 deg, and the characterisation at tt reads a sigma of 1.72 mV and a worst of +4.95 mV over 100 OTAs.

Five faults were met on the way. Miller capacitors from the outputs to ctrl left a positive loop through the sense node once the top sources' gain was removed, and ota_loop's return ratio read margins above 400 deg; ctrl is compensated at its own node instead, so that it drives no gate but MP1 and MP2 and the bench's method holds. The bench took the top sources' transadmittance as gm alone, and at the new loop gain of 1e5 their 20 fF of gate-to-drain capacitance put a false pole near 3 kHz; it now uses gm - j*w*cdg, sweeps from 1 mHz and reduces each margin to -180 to 180 deg, which moves the old design's worst margin from 58.93 to 58.55 deg. The first lag zero, near 74 kHz, left 52.6 deg at v3i; a larger CZ and tie resistance mended it. The tie's PMOS first had its gate on vss, and 1 V across its oxide leaked 0.28 nA at ff_hot (-1.76 mV) while its 8 to 10 MOhm at ss_cold stopped the operating point converging; its gate is on vbn and an NMOS in parallel carries the tie at ss_cold. Larger mirror devices (4/4 um against 2/2) brought the sigma from 2.20 to 1.72 mV and the worst margin at tt from 69.6 to 62.3 deg.

ota_stage.inc holds the sense node at the output average at DC, so neither ota_loop nor the characterisation sees charge that reaches the sense node while the switched capacitors run. The channel benches now print each OTA's output common mode averaged over the last eight clock periods (cm_rest_mv). With share capacitors equal to CC1, a 2 ms scratch run of the tone deck read +4.8 to +5.0 mV at tt and +4.4 to +4.5 mV at ff_hot, while the error at release, with the sense node shorted to the outputs, read -0.02 and -0.14 mV. The larger error pair leaks about 4 pA into the sense node at tt, and the share capacitors must carry that charge away each clock. Share capacitors four times CC1 (0.4 pF) brought the same runs to +2.7 to +2.9 mV at tt and +3.5 to +3.7 mV at ff_hot, so part of the error does not scale with them.

Share capacitors of 0.8 pF, a third attempt in a scratch netlist, read +2.4 to +2.5 mV at tt and +3.4 to +3.6 mV at ff_hot, so about 2 mV at tt and 3.3 mV at ff_hot of the running error do not come from charge on the sense node. The cell keeps 0.4 pF, and the running error at ff_hot stands in the pending list against the plan's 3 mV.

## 31 Stop instants with the drawn core's changes

With the mirrored array, the NMOS switches and the new common-mode feedback, the stops of section 5 moved again (signoff run of 2026-12-21). Every nominal supply_ripple run now completes (89.06, 88.68 and 86.16 dB at tt, ss_cold and ff_hot), but the tone runs stop at 17.63 ms (tt), 5.95 ms (ss_cold, which completed before) and 15.15 ms (ff_hot), the startup runs in the supply ramp at 52.8, 67.1 and 42.2 us, and three of the four mismatch samples of supply_ripple at 8.99, 8.12 and 1.05 ms. A scratch startup run at ff_hot with the earlier common-mode feedback and the present array and switches completed (0.123 ms), so the new feedback moved that stop into the ramp, as any netlist change can. On the stopped tone record at tt, whose first 15.5 ms are complete, the model comparison reads 5.7 us, but the tone command fails as a whole and the rows stay pending under 'tool:'.

## 32 CPU time of CI

The `.ci/run` of this release printed 238.6 CPU minutes on 8 cores, against the 210 that keep a 2-core machine inside CI's two hours. Taking model_match from the tone run removed a second transistor run at every corner, but the drawn core's changes moved the stops of section 31 so that every nominal supply_ripple run now completes and the tone runs at tt and ff_hot run 10 and 14 ms further. The transient benches keep their locked lengths, and the channel costs 1,183 to 1,423 Newton iterations per clock period against the plan's 600; the clock generator's edge cascade, about half of that count, is the next place to cut. Eight runs sharing the machine also raise the cost of each iteration above what a 2-core machine sees, but no 2-core run was timed.

## 33 Clock generator past the rails

The lead and hold delays were pairs of long-channel inverters (0.15/4 and 0.15/6 um), each driving the next long gate. At every clock edge the sharp input edge reached the weakly driven output through the long device's gate-drain capacitance, which is a large part of that output's load, and pushed it past a rail. The clkgen bench now prints the worst excursion over every output and internal node of its timing run and names the node in its log. On the old cell a scratch copy of the bench read 487 mV at tt and 573 mV at ff_hot, on hold2_d and hold1_d.

Each delay is now a current-starved inverter. A minimum switching device drives a 4 by 4 um MIM capacitor through a long device whose gate sits on a rail (NMOS 0.15/10 um for the lead, PMOS 0.15/5 um for the hold), and a minimum inverter squares the ramp. The switching devices' gate-drain capacitance is about 1 % of the load, and no long gate sees a fast edge. Only the edge that turns a phase off is starved, so a late phase now turns on within 0.3 to 0.9 ns of its early phase where it lagged by 9 ns. The lead stage takes p1eb, p1 is squared from it and p1b follows p1, which removes one inverter from each delay path and two from each hold path. The clkgen bench reads 13.8, 19.2 and 17.5 mV of excursion at tt, ss_cold and ff_hot, a gap of 12.3 ns and a lead of 5.72 ns at ff_hot, and edges of 1.80 ns at ss_cold (signoff sim of clkgen_block at each corner).

The count of Newton iterations per clock period did not come down as the review hoped. Three attempts were run on 2 ms scratch tone runs at tt, against 1,265 for the old cell. Starving both edges of each delay (MIM capacitors of 6 by 6 um) raised it to 1,731, and the same cell with shorter delays read 1,407. Starving only the turn-off edge gave 1,081, but its lead was 4.06 ns at ff_hot, short of 5 ns, and lengthening the lead device from 6 to 8 um, with nothing else changed, read 1,382. Drivers of 0.6/1.5 um in place of 0.9/2.25 um, whose softer edges stay within 2 ns at ss_cold, read 1,124 to 1,251 over four lead lengths, against 1,303 to 1,457 with the larger drivers. Accepted time points per clock period stayed at 197 to 198 in every case, and the spread between near-identical cells shows that a single 2 ms run resolves the count only to about 15 %. The cell as built reads 1,251, 1,381 and 1,488 at tt, ss_cold and ff_hot against 1,265, 1,482 and 1,476 for the old cell on the same runs. On the full 15.5 ms supply_ripple runs of the sign-off run the count fell from 1,223, 1,423 and 1,333 to 1,054, 1,153 and 1,100 at tt, ss_cold and ff_hot, and on the four mismatch samples to 1,000 to 1,111, and the startup run at tt, which now completes, reads 972. The 900 aimed at is still missed and stays listed in `signoff/pending`.

A scratch run with ideal 54 fF capacitors in place of the MIM devices, to see whether their 55 mOhm series resistance cost steps, stopped at 1.13 ms with a NaN, as in section 5, so it gave no count.

## 34 Comparator-referred offset missing from the model

The model carried no offset, although each OTA's input offset reaches the comparator through the ladder's DC gains (4.77, 1.83, 4.04, 1.42 and 1.86 from V1 to V5). The characterisation now reads each seed's input offset at every ladder position from the operating point of the OTA deck that it already runs, solves the DC gains from the ladder's charge balance with the characterised capacitors, and forms each seed's comparator-referred offset. Over 20 seeds it reads a sigma of 25.9, 24.7 and 27.0 mV at tt, ss_cold and ff_hot (3.43, 3.33 and 3.51 mV per OTA). The model bench runs with the seed whose offset is largest, both as drawn and mirrored, and keeps the worse figure of each row: -50.7, -47.1 and -53.7 mV. Every model row holds with it, and the least tone that keeps every edge is 44.3, 41.1 and 47.0 mVrms at 254.1 Hz, the band frequency with the least ladder gain. model_match keeps zero offset, because the transistor run it is compared with has no random offset. The comparator's own random offset is not in the model, because the comparator is not characterised over seeds.

The nominal OTA run of the characterisation took 36 s because each of its four analyses found its operating point from zero through gmin stepping. One operating point now starts all of them, which costs 13 s and gives the same figures.

## 35 Scratch models overridden by a kit include

A comparator deck at slow, cold and 1.32 V stopped at 25.8505 ms on the gate-off models too, and its operating point matched the kit run to 15 digits. It had been made from a deck that signoff wrote, with only the `.lib` lines moved to the scratch folder, and it still read the kit's `sg13g2_bondpad.lib`, which loaded the kit's sg13_lv cards with the gate current on: a test NMOS of 8/2 um drew 2.36 nA of gate current at 1.32 V with that include and about 2.6 pA without it. Every model file of a diagnosis deck now comes from the scratch folder, as `scripts/repro_stop.sh` and `scripts/standin.py` already did, so their records are not affected. A diagnosis made by hand on a deck that signoff wrote, with only its `.lib` lines swapped, ran with the gate current on; such diagnoses among the earlier notes have not been rechecked.

## 36 Stop reproductions on the present design

The first-cut reset patch no longer applied after the NMOS switches at vcmi and the new common-mode feedback, so `make repro-stop` stopped at its patch step. It was remade for the present cells, keeping the NMOS switches at vcmi. The whole-channel edge reproduction at tt, which stopped at 1.24012 ms, now runs through 1.3 ms on the kit's models as its stop instant moved with the netlist, and it is kept in the record as it is. The comparator reproduction at slow, cold and 1.32 V with 0.5 us steps (`benches/repro/comparator.sp`) stops at 25.8505 ms with the kit's models and completes with the gate current off.

## 37 Stop instants with the rebuilt clock generator

With the clock generator of section 33 the stops of section 31 moved again (signoff run of 2026-12-21). Every supply_ripple run now completes, the four mismatch samples included (71.9, 65.9, 67.5 and 59.6 dB), so psrr_mismatch left the pending list, and the startup run at tt completes with 0.123 ms. The nominal supply rejection reads 83.78, 93.14 and 84.65 dB at tt, ss_cold and ff_hot, against 89.06, 88.68 and 86.16 dB with the old clock generator. The startup runs at ss_cold and ff_hot still stop in the supply ramp, at the same 67.1 and 42.2 us as before, where the clock generator has not yet started. The tone runs stop at 23.62 ms (tt), 17.80 ms (ss_cold) and 1.16 ms (ff_hot). The model comparison on the stopped records at tt and ss_cold, whose first 15.5 ms are complete, reads 5.5 and 2.2 us, but the tone command fails as a whole and its rows stay pending under 'tool:'.

## 38 Rail-excursion figure over a missing node

The clkgen bench's excursion loop named its nodes in a list, and a name missing from the record (a node renamed in the schematic, say) made ngspice print an error for that node, skip it and still print excursion_mv with exit 0. A scratch copy of the bench with one node that does not exist did exactly that. Each node now starts from a marker value, the loop counts the nodes it read, and the run ends with exit 1 and an error line when any listed node was not read; the same scratch copy now exits 1 with "29 of 30 nodes read".

The rebuilt clock generator starts each hold from its late line p1 or p2, and the complement p1b or p2b follows one driver later, where the old cell took the hold from the last of the two. The hold delay (12.3 ns of gap at ff_hot) covers that driver's edge at the 200 fF the lines are sized for, but the order no longer holds whatever the load. Taking the hold from the complement needs one more inverter in each hold path and a netlist change, which moves every stop instant and needs its own sign-off run; it was not made in this release.

## 39 Summing-node switches' gate current on mismatch samples

The swn switches and their dummies took their gates from lines that swing to vdd (p1e and p2e for the switches, p1b, p2b and rstb for the dummies). A closed swn at vcmi draws its gate tunnelling current into the node, 10.4 pA from 1.32 V at ff_hot, and that current rises steeply with the gate voltage, so the ripple on vdd put a 201.6 Hz current into every summing node and top plate. In the nominal runs the two halves carry the same current and it is common mode (84.65 dB at ff_hot), but the kit's mismatch of width, length and threshold makes the halves' currents differ, and the integrators turn the difference into differential output. With psrr_mismatch running its samples at every corner, its four samples at ff_hot read 42.56 to 51.39 dB, and `make record-psrr-samples` on twelve samples read 33.99, 34.62, 38.55 and 38.91 dB on samples 5, 6, 8 and 10, below the specification's 40 dB (commit 22b139f).

Every swn gate line now swings to vsw, a rail made in bias from two vbp units, cascoded by vbpc, into two stacked NMOS diodes of 0.5/2 um, with a 4 pF MIM capacitor. vsw sits two NMOS gate-source voltages above vss, so the switches' overdrive follows their own threshold: 0.942, 1.005 and 0.818 V at tt, ss_cold and ff_hot, 33.1 and 53.7 dB below the ripple on vdd at tt and ff_hot (bias_block). At ss_cold the stack asks for more than the source gives, vsw sits 75 mV below vdd and follows its ripple, but there a closed switch draws only 33 fA. clkgen drives p1e and p2e from vsw, and four new drivers on vsw make the dummy lines p1d and p2d from p1 and p2, with the timing that p1b and p2b gave the dummies, and the reset lines rsts and rstsb, so that the summing-node resets and their dummies swing to vsw as well. A closed swn at vcmi now draws 0.30 pA at ff_hot against 10.4 pA from vdd, its on-resistance is at most 48 kOhm from 0.20 to 0.35 V at every corner (0.19 us with 4 pF), and each dummy line rises 7.1 ns or more after its switch's early phase has fallen (sw_block and clkgen_block at each corner). The rail costs 2 uA, 2.4 uW at tt.

The same record on the mended channel reads 86.48 dB nominal and 62.55 to 75.46 dB on the ten samples that complete; samples 1 and 7 stop with 'timestep too small' at 3.78 and 1.79 ms, as in section 5. The draws of a seed change with the netlist, so the record compares the two spreads, not the same dies. The model's characterisation runs each OTA with the bias cell, so its seeds drew new dies too: the comparator-referred offset of the OTAs now has a sigma of 21.6, 21.1 and 21.8 mV at tt, ss_cold and ff_hot against 25.9, 24.7 and 27.0 mV, and its worst seed +57.4, +54.3 and +59.6 mV against -50.7, -47.1 and -53.7 mV, with which every model row still holds (clean-clone CI of commit e68b94c).

## 40 Stop instants with the switch gate rail

With the switch gate rail of section 39 the stops of section 37 moved again (clean-clone CI of commit e68b94c, 2026-12-21). The tone runs stop at 10.32 ms (tt), 2.73 ms (ss_cold) and 9.42 ms (ff_hot), so no record holds the 15.5 ms that the model comparison needs, where the records at tt and ss_cold did before. The startup run at tt, which completed, now stops in the supply ramp at 52.2 us, as those at ss_cold (43.4 us) and ff_hot (42.2 us) do. Of the twelve supply_ripple samples, sample 1 at ff_hot stops at 3.78 ms and samples 1, 3 and 4 at ss_cold at 62.0 us, 2.23 ms and 6.4 ns. Every nominal supply_ripple run completes. The stand-in with the gate current off completes every one of these runs (make standin). The CPU time of that CI run fell to 191.5 minutes mostly because its transients stopped earlier; the iterations per clock period of the supply_ripple runs moved only from 1,054, 1,153 and 1,100 to 1,017, 1,114 and 1,067 at tt, ss_cold and ff_hot.
