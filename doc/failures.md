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

Every whole-channel transient (start-up, tone and ripple decks at tt) stops with "timestep too small" at a clock edge or at the release of reset, between 0.6 and 4.3 ms. The node that ngspice names (ibias, or inp after the deck's lines were reordered) is only the first node in its list that failed to converge, so the message does not locate the fault. The following were run on scratch copies of the start-up deck at tt and none completed 6 ms: reltol 1e-3 and 1e-4, chgtol 1e-16, abstol 1e-11 to 1e-13, gmin 1e-10 and 1e-13, vntol 1e-5 and 5e-5, rshunt 1e10 to 1e12, cshunt 1e-16 and 1e-15, itl4 50, trtol 1, 14 and 30, trap integration, the KLU solver, minbreak 1e-11, maximum steps of 0.5, 1 and 4 us, a 1 pF capacitor on ibias, decoupling on the bias lines, slower clock-generator drivers, a second clock-generator design with RC delays, a simpler bias cell, 50 kOhm in series with each phase line, a 10 uV offset between the two inputs, the OTA without its gain-boost amplifiers, and ideal stand-ins for the ladder switches, the comparator, the OTA's common-mode switches, or only the switches that join two capacitive nodes. Three scratch runs did complete 6 ms: ideal OTAs with every other block at transistor level, ideal stand-ins for every switch (ladder and OTA together) with every other block at transistor level, and the real channel with the kit's PSP gate-current switch (swigate) set to 0 in a copy of the model files. Switching the gate current off for either device type alone did not help. The cause is therefore in the PSP gate-current model's numerics in this circuit, which the sign-off cannot change because it supplies the kit's own models. The configuration keeps reltol 1e-4, gear integration and chgtol 1e-16, the set with which the start-up and tone decks ran furthest (to 4.2 ms), although it roughly doubles the iterations per clock. The rows that need these runs are open. The block benches, which have no long switched-capacitor run, are not affected.

## 6 Common-mode sense held during reset

The OTA connects its common-mode sense node to vcmo while rst is high, so that the feedback capacitors start from their references. This opens the common-mode loop during reset, and the ladder's output reset switches then carry the OTAs' common-mode error into vcmo, which fell to 0.06 V in reset in a scratch start-up run with ideal clock phases and recovered only 5.7 ms after the ramp. A fix that keeps the common-mode loop running through reset (the running switched-capacitor refresh already keeps the capacitors at their references) was tried in the same scratch run, but that run stopped at the release of reset for the reason of section 5, so it is not yet adopted.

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

The first starved-inverter delays gave 14 ns of lead and 24 ns of gap at tt. They are now 10 um and 20 um long with 10 by 10 um capacitors, which gives at least 120 ns and 247 ns at ff_hot (clkgen_block). On its own the generator costs about 5,000 Newton iterations per clock period at reltol 1e-4, most of the channel's cost, against about 350 for the rest of the channel with ideal phases.
