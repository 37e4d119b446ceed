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
