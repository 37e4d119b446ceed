==============================
aitch-squelch design review
==============================

1 Findings
==========

The plan of the channel was reviewed before design work by reviewers who
had only the requirements and the plan. They worked concrete cases through
it by reading and by numeric computation on the elliptic prototype and its
LDI ladder. A second review of the plan and the requirements, also by
reading only, added cases S1 to S3. The first-cut channel was then read
as netlists and decks, with its failing runs reproduced on scratch copies
(cases L1 to L8), and the plan as changed after it was read once more
(cases H1 to H4). Drawing the capacitor array and running every block at
the crossed corners added cases A1 to A5 and X1 to X6. A review of the
channel as built, which read its netlists, decks and records and
reproduced its runs on scratch copies, found cases T1 to T8, and the plan
as changed after it was read once more found cases U1 to U5. Each case is listed below with its
severity, the fix or the reason for none, and the test or run that covers
it. A case marked open is also on the pending list that CI prints.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 28 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The ripple figure is read while the 257.8 Hz mode (tau 11.4 ms)
       still holds most of its start, so an undefined start state or a
       1 mV offset step at release reads as supply ripple.
     - high
     - rst_n holds every integrator at zero differential charge and is
       released 0.5 ms after the ramp. The 201.6 Hz part is taken by a
       least-squares fit of DC, the ripple sine and cosine and the three
       ladder modes, whose values come from the ratio script.
     - tests/test_ripple.py (known answer with a step through the modes,
       factor of 2 and sign); startup residue; psrr and psrr_mismatch rows
   * - R2
     - Without a reset the integrators start anywhere in their output
       range and an edge moves 1.16 ms from the model.
     - high
     - The same reset. The model is to start from zero state at release.
     - startup row now; model_match row, open until the model exists
   * - R3
     - The comparator starts metastable, so a first edge can lack a
       partner in the model and edges paired by order drift apart.
     - high
     - tone is held low in reset. The model's comparator is to start low,
       and model_match is to pair each edge with the nearest model edge.
     - comparator block bench (reset_high_v); model_match row, open
   * - R4
     - A source common mode away from vcmo moves common-mode charge into
       the first integrator every clock.
     - medium
     - The bottom plates of the two input capacitors are shorted in the
       transfer phase. Switch budget 0.15 to 0.85 V.
     - make record-cm (tone at ss_cold with the input common mode at
       0.40 and 0.60 V, first OTA input common mode printed), kept in
       doc/records/source_cm.txt; open, because the whole-channel
       transient does not complete yet
   * - R5
     - The passband window with equal termination half-delays and 60 dB
       of OTA gain is too narrow.
     - high
     - Opposite half-delays at the two terminations, edge centred at
       254.6 Hz from the LDI equations, A0 of at least 60 dB.
     - ladder_ratios.py prints the window; ota_loop prints a0_db at every
       corner; flatness and attenuation_300 rows, open until the model
   * - R6
     - The supply-rejection budget assumed gains of at most 2 from each
       OTA to the output; scaled they sum to 19.6.
     - high
     - Each OTA couples at most -74 dB of the rail to its input (3 sigma),
       references and clock levels at most -60 dB.
     - ota_loop prints supply_coupling_db at every corner; psrr rows;
       psrr_model row, open until the model
   * - R7
     - The run time rests on an assumed 900 Newton iterations per clock.
     - medium
     - Iterations per clock are measured on the whole channel and each
       transient bench's time limit is set from them.
     - the README's run-time table: 350 iterations per clock with ideal
       phases and 1,500 to 4,400 with the transistor clock generator;
       open until a whole-channel run completes
   * - R8
     - The smoothing pole and the anti-alias stage miss their own
       attenuation at ff_hot.
     - medium
     - Smoothing pole 1.5 to 2.0 kHz, anti-alias poles near 2.0 kHz with
       at least 20 dB at 7.81 kHz at ff_hot.
     - passives bench at every corner (make record-passives, kept in
       doc/records/passives.txt); the smoothing pole reads 1.36 kHz at
       ss_cold, under its 1.5 kHz budget (failure notes, section 2)
   * - R9
     - A PMOS comparator pair at 0.50 V has no tail headroom at ss_cold.
     - rejected as stated
     - The comparator uses an NMOS pair at vcmo, which keeps more than
       0.2 V for its tail at ss_cold.
     - function row at ss_cold; comparator block bench
   * - S1
     - Rows that need extracted capacitor ratios are judged on the
       schematic array, so a layout that moves the edge by -1 % would
       still pass flatness.
     - high
     - Open: the array is not drawn yet. When it is, the array gets its
       own configuration of kind analog, the channel netlist that the
       model and every transistor bench read is built with the extracted
       array, and the build fails if the schematic array is found.
     - pending item cap_array_layout
   * - S2
     - A period figure that only looks at intervals passes when the
       comparator stops giving edges part-way through the window.
     - high
     - The edge measurement fails the figure (100 %) when the first edge
       is more than 1.05 periods after the window opens or the last edge
       more than 1.05 periods before it closes. The model bench is to use
       the same measurement.
     - tests/test_edges.py (a signal that stops early); function rows
   * - S3
     - Stability was to be shown for one unspecified ladder position,
       while the loops differ widely. The I2 and I4 integrators hold with
       unity feedback and almost no load.
     - high
     - ota_loop runs all five positions in both clock phases with each
       position's own capacitors and reports the worst margins. The
       worst is the I2 integrator holding in p1, with 58.1 deg of
       common-mode and 78.9 deg of differential margin over the corners.
     - stability_dm and stability_cm rows
   * - L1
     - A count of exactly one unit (CQ21) came out as 0.9999999 on one
       host and 1.0000001 on another, so the array named the capacitor a
       fraction on one and a unit on the other, and a test failed on a
       clean clone.
     - high
     - Counts within 1e-6 of an integer snap to it before the split into
       units and a fraction. The schematic writer is dropped; the array
       schematic holds the values that the ratio script prints.
     - tests/test_ladder.py (counts just under and just over an integer;
       the schematic's capacitances against the script)
   * - L2
     - The channel's operating point at ss_cold failed under gmin and
       source stepping, because nodes joined only by capacitors and open
       switches have no DC path.
     - high
     - rshunt=1e12 in the configuration's options, with its reason.
     - the operating point of every transient bench; make record-rshunt
       compares the tone figures with 1e13
   * - L3
     - Whole-channel transients stopped with "timestep too small" at
       reset release and at clock edges.
     - high
     - Three causes were found and cured: the first-cut reset (L4), a
       clock source whose period wraps with a floor() that rounds down at
       the 34th edge (the benches now list every clock corner), and
       trapezoidal ringing of the PSP gate-resistance nodes (gear stays).
       A fourth stands: with the kit's PSP gate current on, runs still
       stop at clock edges or in the supply ramp, at instants that move
       with every solver option, while every run with the gate current
       off completes. The channel rows stay pending with a 'tool:'
       reason and the stand-in records their figures.
     - make repro-stop (doc/records/repro_stop.txt); make standin
       (doc/records/standin.txt); failure notes, section 5
   * - L4
     - In reset the OTA held its common-mode sense node at vcmo, which
       opened the common-mode loop; the output reset switches tied five
       OTA outputs to the vcmo string, and vcmo fell to 0.06 V.
     - high
     - In reset each output pair is shorted and each output is switched
       onto the OTA's own sense node, which closes the common-mode loop at
       DC. The operating point in reset is then defined and the outputs
       sit at vcmo from the start.
     - startup prints vcmo in reset and vcmi before release against their
       running values
   * - L5
     - The clock generator's RC ramps cost about 5,000 Newton iterations
       per clock period on their own.
     - high
     - The generator is rebuilt from a NOR latch, long-channel inverter
       pairs for the lead and hold delays, and sized drivers.
     - clkgen_block prints gap, lead, edge, power and iterations per
       clock; every channel bench prints iterations_per_clock
   * - L6
     - The start-up bench drove clk and rst_n at full supply while the
       rail ramped.
     - medium
     - Both reach the channel through bench inverters of kit devices on
       the ramping rail.
     - startup bench
   * - L7
     - The Makefile defaulted PDK_ROOT to one machine's path.
     - low
     - PDK_ROOT comes from the environment; a missing one stops the
       netlist build with a message.
     - .ci/run on a clean clone
   * - L8
     - The first OTA's input common mode averaged 425 mV against a vcmi
       of 277 mV in the first-cut tone run.
     - high
     - The reset of L4 and H2.
     - tone prints ota1_input_cm_mv; startup prints the worst
       summing-node common-mode error 1 ms after release
   * - H1
     - From the operating point the common-mode feedback's capacitor
       islands hold what rshunt and leakage gave them, and the outputs
       start near the upper rail.
     - high
     - The reset of L4 closes the common-mode loop at DC, so the outputs
       start at vcmo; every transient bench prints each OTA's output
       common-mode error at release.
     - cm_release_mv_* of tone, supply_ripple and startup
   * - H2
     - A reset that shorts each integrating capacitor leaves the summing
       nodes at vcmo, 0.20 to 0.25 V above vcmi.
     - medium
     - In reset each summing node is tied to vcmi and each output pair is
       shorted while the common-mode feedback holds the outputs at vcmo.
     - startup prints vcmi before release and the summing-node error
   * - H3
     - A stimulus running before release leaves up to 0.42 V on the
       anti-alias RC while the model starts from zero.
     - medium
     - The tone and interferer start at release from zero phase and rest
       at their common mode before it.
     - tone bench; model_match, open until the model
   * - H4
     - At 800 iterations per clock the plan's CPU table was short by a
       fifth.
     - medium
     - Budget of 600 iterations per clock at every corner; every channel
       bench prints iterations_per_clock.
     - README run-time section; the budget is missed (failure notes,
       section 16)
   * - A1
     - The channel benches keep simulating the schematic array, with its
       shared mismatch draws and estimated loads, after the array is drawn.
     - high
     - signoff/squelch.toml takes cap_array from the netlist that signoff
       extracts from the drawn array; the ladder's estimated loads are gone,
       and make stops (scripts/array_in_place.py) if the entry is lost or
       the netlist holds the schematic's devices.
     - make all; tests/test_array_in_place.py; every channel bench
   * - A2
     - A unit wired to the other half of its capacitor unbalances the
       differential ladder with no visible change in the ratios of either
       half alone.
     - high
     - LVS against the schematic; the planted fault array_half.
     - signoff/cap_array.toml, lvs and faults
   * - A3
     - Routing capacitance in parallel with each capacitor and coupling from
       summing nodes to other integrators' outputs move the ratios.
     - medium
     - array_ratios builds the ideal-integrator ladder from the extracted
       capacitances (flatness 0.51 dB at every corner). The ratio error
       reaches 0.115 % at ff_hot against the plan's 0.1 %; open.
     - array_flatness row; failure notes, section 19
   * - A4
     - With top plates on TopMetal1 only, one-unit capacitors sit up to
       74.6 um from the array centre, so a linear gradient reaches them
       unequally.
     - low
     - Open: TopMetal2 crossings would let them move inward. The flatness
       row holds with 0.49 dB to spare.
     - layout/cap_array.tcl prints every centroid offset; signoff/pending
   * - A5
     - The drawn array couples the two halves of the ladder unequally (up
       to 24 fF between summing and top-plate nets of different
       integrators), and the supply rejection falls from 98 dB to 46.2 dB
       at ff_hot.
     - medium
     - Open: the path is not isolated; spines in mirror positions for each
       p and n net would make the couplings equal. The psrr row holds by
       6.2 dB.
     - psrr and psrr_mismatch rows; failure notes, section 24
   * - X1
     - At slow, cold and 1.32 V the common-mode loop gain read from a
       separate operating point flips sign near 1 Hz and the bench reads
       a margin of 0.
     - medium
     - g is read from the common-mode run's own operating point.
     - ota_loop at every corner; make record-crossed
   * - X2
     - The comparator bench stops at the latch flip at slow, cold and
       1.32 V.
     - low
     - Threshold run held to 0.2 us steps.
     - comparator_block; make record-crossed
   * - X3
     - Low rppd and cap_cmim with ss devices leave 19.96 dB at 7.81 kHz
       against 20 dB.
     - low
     - Anti-alias capacitors 0.5 % larger.
     - passives at every corner; make record-crossed
   * - X4
     - vcmi leaves its 0.25 to 0.30 V window at three crossings, because
       it is ibias through rppd.
     - low
     - Open. Tail headroom at every crossing is larger than at ss_cold.
     - bias_block; make record-crossed; signoff/pending
   * - X5
     - The output common mode is 10.4 mV below vcmo at release at fast,
       hot and 1.08 V.
     - medium
     - Open, with failure notes section 17.
     - startup; make record-crossed; signoff/pending
   * - X6
     - Steps of 0.1 ps at a clock edge print as equal times with ten
       digits, and the ripple fit refuses the record.
     - medium
     - Records are printed with 15 digits.
     - supply_ripple at tt
   * - T1
     - The drawn array couples the two halves unequally: i2_sumn carries
       140.2 fF of wiring to vss against 104.5 fF on i2_sump, and
       v1_sump couples 23.9 fF to v5_sumn against 0 fF on the mirror
       pair. supply_ripple at ff_hot reads 46.2 dB.
     - high
     - The array is redrawn so that turning it 180 degrees about its
       centre exchanges every p net with its n net; the array bench
       prints the largest p/n wiring asymmetry over every pair of nets
       and over the summing-node and top-plate nets (0 fF at every
       corner, budget 0.5 fF).
     - array_ratios (pn_asymmetry_ff, pn_asymmetry_sum_top_ff);
       tests/test_array_ratios.py; supply_ripple at every corner
   * - T2
     - The output common mode sits low of vcmo on every die: over 100
       characterised OTAs at tt the error at rest has a mean of -8.3 mV
       and a sigma of 8.1 mV, and four seeds hold an OTA at -20.9 to
       -24.9 mV. The error stage has a gain of about one.
     - high
     - The error stage has a mirror load, lagged to a diode above the
       common-mode crossover, and a 2/8 um error pair (failure notes,
       section 30).
     - ota_loop (cm_error_mv at every corner); the model
       characterisation (ota_cm_error_mean, sigma and worst)
   * - T3
     - At every clock edge the outputs of the clock generator's
       long-channel delay inverters are pushed past the rails through
       their gate-drain capacitance: hold2_d to -0.50 V and hold1_d to
       vdd + 0.53 V at tt.
     - medium
     - Each delay is a current-starved inverter with a minimum switching
       device, a long device whose gate sits on a rail and a 4 by 4 um
       MIM load, squared by a minimum inverter; only the turn-off edge is
       starved (failure notes, section 33). The worst excursion is 13.8,
       19.2 and 17.5 mV at tt, ss_cold and ff_hot, with the gap, lead,
       edge and power budgets kept. The channel's Newton iterations per
       clock period fell from 1,223 to 1,423 to 1,054 to 1,153 on the
       nominal supply_ripple runs, but miss the 900 aimed at after three
       recorded attempts.
     - clkgen_block (excursion_mv, and the node in its log);
       iterations_per_clock of every transient bench; signoff/pending
       (budget:channel_iterations)
   * - T4
     - Where a switch works at vcmi the PMOS of the transmission gate
       never conducts, adds 0.7 to 1.3 fF to the summing node, leaks
       8.5 pA at ff_hot and its injection is not cancelled.
     - medium
     - An NMOS switch with two half-size dummies on the late complement
       (swn) on every node at vcmi. The output-pair reset shorts stay,
       because without them an OTA offset leaves three times the
       differential output at release (failure notes, section 28).
     - sw_block (ronn, qinjn and leakn figures at every corner)
   * - T5
     - The OTAs' input offsets reach the untrimmed comparator through the
       ladder's DC gains at about 23 mV sigma, twice its hysteresis, and
       the model carries no offset.
     - medium
     - The characterisation reads each seed's offset at every position
       and the ladder's DC gains; the model bench runs with the worst
       comparator-referred offset of either sign (-50.7, -47.1 and
       -53.7 mV at tt, ss_cold and ff_hot) and every model row holds.
       The least tone that keeps every edge, 47.0 mVrms at ff_hot, is
       in the datasheet (failure notes, section 34).
     - model bench (offset_mv, least_tone_mvrms, tone_edges); decoder
       bench (tones_named, false_opens); tests/test_model.py and
       tests/test_characterise.py
   * - T6
     - Every whole-channel stop on the kit's models is a NaN in a Newton
       iterate after a long step into a fast event, and no shorter step
       recovers; with the gate current off every run completes. The
       smallest reproduction is the comparator bench at slow, cold and
       1.32 V with 0.5 us steps.
     - high
     - None to the design. The channel rows stay pending under 'tool:'
       with this mechanism and their stop instants as their reason; the
       comparator reproduction is kept beside the channel ones; the
       stand-in is rerun on the present design (failure notes, sections
       35 to 37).
     - make repro-stop (doc/records/repro_stop.txt); make standin
       (doc/records/standin.txt); signoff/pending
   * - T7
     - The transistor tone bench cannot judge the band edges: its window
       holds at most one rising edge of 67.0 Hz, and at 254.1 Hz the
       257.6 Hz ladder mode is still decaying.
     - low
     - None to the rows. The transistor rows judge 203.5 Hz and all 50
       tones are judged on the model; the datasheet says so.
     - the model and decoder benches (tone_edges, tones_named,
       false_opens)
   * - T8
     - With every transient completing, sign-off would cost 317 to 413
       CPU minutes, past CI's two hours on a 2-core machine.
     - high
     - model_match takes its figure from the tone bench's own first
       15 ms, which removes a second transistor run at every corner, and
       .ci/run prints its CPU time.
     - .ci/run's CPU line; the README's run-time section
   * - U1
     - Centring moves the mean of the output common mode but not its
       spread, and a larger mirror cut the common-mode margin to 48.5
       deg.
     - high
     - As T2: the spread is divided by the error stage's gain, and the
       common-mode margin is at least 61.97 deg at every corner.
     - as T2; cm_phase_margin_deg of ota_loop
   * - U2
     - With the worst comparator-referred offset in the model that
       model_match compares with a nominal transistor run, every rising
       edge of the 203.5 Hz tone would move by about 230 us.
     - high
     - model_match runs the model with zero offset, that of the nominal
       transistor run; only the model bench's rows take the worst
       offset.
     - tone bench (model.match); tests/test_model.py
   * - U3
     - CI fits two hours on 2 cores only while runs stop, and stop
       instants move with any change.
     - high
     - As T8; every transient bench prints its iterations per clock
       period.
     - .ci/run's CPU line; iterations_per_clock of tone, startup and
       supply_ripple
   * - U4
     - A spread of 12 mV over the seeds contradicts the rule that rst_n
       is released once every output common mode is within 10 mV.
     - medium
     - Every seed within 8 mV (worst +4.95 mV at tt). The running
       channel rests up to a few millivolts above its release value,
       from charge on the sense node that the fixtures of ota_loop do
       not see (failure notes, section 30).
     - the model characterisation; cm_release_mv and cm_rest_mv of
       every channel bench
   * - U5
     - 70 dB cannot hold on the mismatch samples: the OTAs' measured
       coupling alone leaves about 53 dB on the worst sample.
     - medium
     - 70 dB applies to the nominal runs; the samples keep the
       specification's 40 dB and are printed.
     - supply_ripple and its four samples
   * - V1
     - At ff_hot, swn gate current from gates at vdd follows the ripple
       and differs between the halves: mismatch samples read 34.0 dB.
     - high
     - Every swn gate line swings to vsw, a quiet rail.
     - psrr_mismatch; make record-psrr-samples

2 Cases that hold
=================

The first review also worked the following cases through and found them
sound: the tone-on transient from zero state keeps the period error under
2.3 % from 10 ms for every start phase with comparator offsets of 40 mV
and hysteresis from 15 to 30 mV; the interferer alone leaves 8.6 to
10.3 mVpp after the smoothing RC, under the least hysteresis; the decoder
windows of 0.6 % leave a guard between the closest tones; power closes at
about 72 uW; kT/C of a 0.25 pF unit is 129 uV.
