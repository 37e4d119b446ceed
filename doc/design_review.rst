==============================
aitch-squelch design review
==============================

1 Findings
==========

The plan of the channel was reviewed before design work by reviewers who
had only the requirements and the plan. They worked concrete cases through
it by reading and by numeric computation on the elliptic prototype and its
LDI ladder. A second review of the plan and the requirements, also by
reading only, added cases S1 to S3. Each case is listed below with its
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

2 Cases that hold
=================

The first review also worked the following cases through and found them
sound: the tone-on transient from zero state keeps the period error under
2.3 % from 10 ms for every start phase with comparator offsets of 40 mV
and hysteresis from 15 to 30 mV; the interferer alone leaves 8.6 to
10.3 mVpp after the smoothing RC, under the least hysteresis; the decoder
windows of 0.6 % leave a guard between the closest tones; power closes at
about 72 uW; kT/C of a 0.25 pF unit is 129 uV.
