# aitch-squelch datasheet

## 1 Function

aitch-squelch is the sub-audio channel of a land-mobile radio's signalling chip on IHP SG13G2. It takes the received audio, removes the voice band with a fully differential fifth-order elliptic switched-capacitor low-pass clocked at 8.064 kHz, and squares the remaining CTCSS tone (67.0 to 254.1 Hz) for the tone decoder `ctcss_decoder`, which names the standard tone by counting a 252 kHz clock over eight tone periods. Supply ripple on the shared 1.2 V rail reaches the ladder as common mode, which the switched-capacitor common-mode feedback of each OTA removes.

```
 inp ─┐  ┌──────────┐   ┌──────────────────────────────┐   ┌────────┐   ┌────────────┐
      ├─►│ aa_filter├──►│ ladder: 5 LDI integrators    ├──►│ smooth ├──►│ comparator ├──► tone ──► ctcss_decoder ──► code, valid
 inn ─┘  │ 2 RC     │   │ ota x5, sw, cap_array, reset │   │ RC     │   │ Schmitt    │            252 kHz
         └──────────┘   └──────────────▲───────────────┘   └────────┘   └─────▲──────┘
                          clk ─► clkgen ┘ p1, p2, early phases, rst          │
                                    ▲ vsw                                    │
                          ibias ─► bias ── vbp, vbpc, vbnc, vbn, vcmi, vcmo ──┘
```

The anti-alias section is two RC sections of rppd resistors and cap_cmim capacitors. The ladder is the leapfrog of a doubly terminated LC prototype (0.5 dB ripple, 34 dB stopband) mapped to LDI integrators, whose source and load terminations take opposite half-delays. Its capacitors are one common-centroid array of 250 fF units with both halves interleaved, drawn in Magic and simulated after extraction. The smoothing RC removes the clock steps, and an NMOS Schmitt comparator with about 20 mV of hysteresis at vcmo drives `tone`.

The switches on the summing nodes and top plates, which sit at vcmi, are NMOS switches with half-size dummies. Every line that drives them swings to vsw, a rail that bias holds two NMOS gate-source voltages above vss, at 0.94 V and 33 dB below the ripple on vdd at tt and at 0.82 V and 54 dB below it at ff_hot. The switches' gate tunnelling current, which flows into the summing nodes, is then about a thirtieth of its value from vdd at ff_hot and carries little of the ripple, which mismatch between the two halves would otherwise turn into differential output. At ss_cold vsw sits 75 mV below vdd, where the gate current is negligible.

## 2 Ports

The channel cell `squelch` has the following ports.

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V, shared with the decoder logic; ground |
| inp, inn | input | received audio, differential, common mode 0.50 V |
| clk | input | 8.064 kHz, 50 % duty, CMOS levels; phase 1 while high |
| rst_n | input | reset, active low; holds every integrator at zero differential charge and tone low |
| ibias | input | 1 uA bias current, sunk by the cell |
| tone | output | squared tone, CMOS levels |

The decoder `ctcss_decoder` has the following ports.

| Port | Direction | Description |
|---|---|---|
| clk | input | 252 kHz |
| rst_n | input | asynchronous reset, active low |
| tone | input | comparator output, asynchronous to clk |
| code[5:0] | output | standard tone number 1 to 50, 0 for none |
| valid | output | asserted while code names a tone |

## 3 Operating conditions

Every row is judged at the three corners below. The rows on the model take their parameters from block simulations at the same corner.

| Corner | Devices | Supply (V) | Temperature (C) | Resistors, capacitors |
|---|---|---|---|---|
| tt | typical | 1.20 | 27 | typical |
| ss_cold | slow | 1.08 | -20 | worst case |
| ff_hot | fast | 1.32 | 85 | best case |

The benches drive the channel through 10 kOhm on each input, with 20 ns clock edges, and release rst_n 0.5 ms after the operating point at full supply. The tone test is a 203.5 Hz tone at 100 mVrms with a 1 kHz interferer at 200 mVrms, differential, both starting at release from zero phase. The supply test is 50 mVpp at 201.6 Hz on the rail from release, judged over the last two ripple periods of a 15 ms run. The 201.6 Hz part of the ladder's differential output is fitted there together with DC and the ladder's three slowest modes, because the transient that the OTAs' offsets start at release is still decaying in that window and a plain 201.6 Hz DFT would read it as ripple.

## 4 Specification

The table gives each row of the specification with its limit, its figure at each corner, the margin of the worst figure and the netlist it comes from. "Extracted array" means the channel with the capacitor array extracted from its layout and every other cell from its schematic. "Model" means the real-number model with the capacitances of the extracted array and the parameters of the schematic blocks. A run marked "stops" ended with "timestep too small" on the kit's PSP 103.6 models and gave no figure (section 8). Every figure comes from the `.ci/run` of commit e68b94c on a clean clone on 2026-12-21, with the summing-node switches driven from vsw and the model with the comparator-referred offset of the OTAs.

| Row | Limit | tt | ss_cold | ff_hot | Margin | From |
|---|---|---|---|---|---|---|
| function_tt, period error 10 to 25 ms (%) | at most 5 | stops at 10.32 ms | | | none | extracted array |
| function, period error 10 to 25 ms (%) | at most 5 | stops at 10.32 ms | stops at 2.73 ms | stops at 9.42 ms | none | extracted array |
| power (uW) | at most 150 at tt | stops at 10.32 ms | | | none | extracted array |
| stability_dm, phase margin (deg) | at least 60 | 79.8 | 80.3 | 79.0 | 19.0 | schematic OTA with its loads |
| stability_cm, phase margin (deg) | at least 45 | 62.3 | 62.0 | 63.3 | 17.0 | schematic OTA with its loads |
| startup (ms) | at most 5 | stops at 52.2 us | stops at 43.4 us | stops at 42.2 us | none | extracted array |
| psrr (dB) | at least 40 | 86.81 | 89.42 | 86.48 | 46.48 | extracted array |
| psrr_mismatch, four samples at each corner (dB) | at least 40 | 65.66, 62.94, 91.93, 64.68 | sample 2: 59.90; samples 1, 3, 4 stop at 62.0 us, 2.23 ms, 6.4 ns | samples 2 to 4: 62.55, 74.93, 75.46; sample 1 stops at 3.78 ms | none | extracted array |
| psrr_stretch (dB, gates nothing) | at least 55 at tt | 86.81 | | | 31.81 | extracted array |
| flatness, 67.0 to 254.1 Hz (dB) | at most 1.0 | 0.550 | 0.557 | 0.563 | 0.437 | model |
| attenuation_300, 150 Hz over 300 Hz (dB) | at least 30 | 33.63 | 33.64 | 33.67 | 3.63 | model |
| tone_edges, period error 60 to 200 ms, worst comparator-referred offset (%) | at most 5 | 0.517 | 0.484 | 0.735 | 4.26 | model |
| psrr_model (dB) | at least 40 | 63.7 | 57.8 | 62.1 | 17.8 | model |
| tones_named (of 50) | at least 48 | 50 | 50 | 50 | 2 | model and decoder |
| false_opens (tones) | at most 0 | 0 | 0 | 0 | 0 | model and decoder |
| model_match, edge error (us) | at most 100 | stops at 10.32 ms | stops at 2.73 ms | stops at 9.42 ms | none | tone bench's transistor run and model |
| decoder_bench (failures) | at most 0 | 0 | | | 0 | decoder around the model at tt |
| decoder_reset (unknown output bits) | at most 0 | 0 | | | 0 | decoder in Icarus |
| flow_setup, worst slack (ns) | at least 0 | 9.71 (slow) | | | 9.71 | routed decoder, slow and fast |
| flow_hold, worst slack (ns) | at least 0 | 0.112 (fast) | | | 0.112 | routed decoder, slow and fast |
| flow_violations | at most 0 | 0 | | | 0 | routed decoder |
| array_flatness (dB, signoff/cap_array.toml) | at most 1.0 | 0.503 | 0.504 | 0.503 | 0.496 | extracted array, ideal OTAs |

The rows that stop stand in `signoff/pending` under 'tool:' with their stop instants and stand-in figures. The startup runs stop in the supply ramp, and the tone runs stop before the first 15.5 ms that model_match judges. psrr_mismatch holds on every sample that completes, the least being 59.90 dB (ss_cold, sample 2), but four of its twelve runs stop. The stand-in with the gate current off on the present design (`make standin`, not signed off) reads a period error of 1.05, 1.02 and 0.47 %, 53.26 uW at tt, a startup of 0.123 ms and a supply rejection of 86.93, 85.18 and 80.94 dB at tt, ss_cold and ff_hot, 62.75 to 74.20 dB on the four samples at tt, 58.37 to 72.79 dB at ss_cold and 61.74 to 77.57 dB at ff_hot, and a model_match edge error of 5.9, 2.5 and 6.8 us (doc/records/standin.txt).

The transistor rows judge the 203.5 Hz tone, and all 50 standard tones are judged on the model. The 25 ms transistor run holds at most one rising edge of a 67.0 Hz tone in its 10 to 25 ms window, and at 254.1 Hz it starts with the 257.6 Hz ladder mode (time constant 11.25 ms) still decaying, which the model shows settling from 60 ms.

The OTAs' input offsets reach the comparator through the ladder's DC gains (4.77, 1.83, 4.04, 1.42 and 1.86 from V1 to V5), and the comparator is not trimmed. The model rows (flatness, attenuation_300, tone_edges, tones_named and false_opens) are judged with the comparator-referred offset of the worst of the 20 mismatch seeds that the model bench characterises, run with both signs, of which the worse figure is taken. That offset is +57.4, +54.3 and +59.6 mV at tt, ss_cold and ff_hot, and the least tone that keeps every comparator edge with it, with the 200 mVrms interferer present, is 48.8, 46.1 and 51.0 mVrms at 254.1 Hz, the band frequency with the least ladder gain (model bench in the same CI run). psrr_model and model_match take no offset, because the first is a small-signal figure and the second compares with a nominal transistor run, which has none.

The model's supply rejection counts each OTA's own coupling, the worst of 20 mismatch seeds with the sign that adds at the output, so it lies below the nominal transistor figure, which holds no mismatch. The nominal transistor runs read 86.5 to 89.4 dB. The plot below gives the model's rejection from 20 Hz to 4 kHz at each corner, where at every frequency the OTAs' couplings take the signs that add most, with the transistor points of the nominal supply_ripple runs and of the mismatch samples that complete in the same CI run (`make plot-psrr` on 2026-12-21, on commit 4396ce6 with only the plots changed). Its lowest point, 52.9 dB at ss_cold, lies at 255 Hz, where the ladder's gain peaks.

![Supply rejection at each corner](psrr.png)

## 5 Filter response

The response below is the model's, from the input pins to the ladder output, with the anti-alias section, the capacitances of the extracted array and each OTA's lowest gain of 20 mismatch seeds at each corner. The left panel runs from 20 Hz to 4 kHz, where the stopband and the ladder's notches at 308 and 428 Hz can be read, and the panels beside it show the passband ripple and the fall to 300 Hz. The passband ripple is that of the 0.5 dB prototype plus the anti-alias droop. The plot was made by `make plot-response` on 2026-12-21 on commit 4396ce6, whose model benches read the flatness and attenuation at 300 Hz of the rows above. Near 4 kHz the clock image at 8,064 Hz less the tone enters the fit and reads about 0.4 dB high.

![Model response at each corner](response.png)

The model's parameters at each corner come from the block simulations that the model bench makes before every run, here those of the CI run of section 4.

| Parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| OTA DC gain, lowest of 5 positions and 20 seeds (dB) | 70.9 | 74.1 | 66.9 |
| OTA supply coupling referred to the input, largest of 5 positions and 20 seeds (dB) | -85.9 | -79.5 | -84.6 |
| OTA output common-mode error at rest, sense held at the output average, mean and sigma over 5 positions and 20 seeds (mV) | -0.05, 1.44 | -0.06, 1.43 | -0.13, 1.46 |
| OTA output common-mode error at rest, worst of 5 positions and 20 seeds (mV) | 3.70 | 3.64 | 3.73 |
| OTA input offset, sigma over 5 positions and 20 seeds (mV) | 3.33 | 3.21 | 3.40 |
| Comparator-referred offset of the OTAs, sigma over 20 seeds (mV) | 21.6 | 21.1 | 21.8 |
| Comparator-referred offset applied to the model rows, worst seed (mV) | +57.4 | +54.3 | +59.6 |
| Least tone at 254.1 Hz that keeps every edge with that offset (mVrms) | 48.8 | 46.1 | 51.0 |
| Comparator thresholds, rising and falling (mV) | 10.95, -10.88 | 9.32, -9.30 | 12.50, -12.37 |
| Comparator delay, 10 mV overdrive (us) | 0.41 | 0.38 | 0.39 |
| Anti-alias poles (Hz) | 1,767 and 2,952 | 1,496 and 2,505 | 2,113 and 3,527 |
| Smoothing pole (Hz) | 1,628 | 1,357 | 1,984 |

## 6 Tone run

The model steps at each clock phase. The anti-alias section is integrated exactly for an input that is linear between steps, with the ladder's input capacitor on its output in phase 2. The ladder follows the charge balance of each summing node with the OTA's finite gain and input-referred supply coupling, and the smoothed output is one exponential between steps, so that each comparator edge is placed at its exact threshold crossing plus the comparator's delay. The plot compares the model with the channel on transistors at ss_cold, from the stand-in's tone run with the gate current off (`make standin`, plotted by `make plot-match`), because the same run on the kit's models stops at 2.73 ms. Over the first 15 ms the rising edges of the two lie within 2.5 us of each other.

![Tone run, transistors against the model](tone_match.png)

## 7 Decoder

The decoder synchronises tone with two flip-flops and waits 60 ms after reset. It then counts 252 kHz cycles over eight tone periods, back to back, and searches its table one entry a cycle for the tone whose nominal count lies within 0.6 % of the count. A tone is named when two successive counts agree, and valid falls after a count that names nothing or 25 ms without an edge. Through the model with the interferer, every one of the 50 tones is named at every corner, 125 ms (254.1 Hz) to 301 ms (67.0 Hz) after release, and the interferer alone names none, so no miss is listed. The table below is printed by `scripts/tone_table.py` from the decoder's source.

| No. | Tone (Hz) | Nominal count | Window | No. | Tone (Hz) | Nominal count | Window |
|---|---|---|---|---|---|---|---|
| 1 | 67.0 | 30,089.6 | 29,911 to 30,271 | 26 | 156.7 | 12,865.3 | 12,789 to 12,943 |
| 2 | 69.3 | 29,090.9 | 28,918 to 29,266 | 27 | 159.8 | 12,615.8 | 12,541 to 12,691 |
| 3 | 71.9 | 28,038.9 | 27,872 to 28,208 | 28 | 162.2 | 12,429.1 | 12,355 to 12,504 |
| 4 | 74.4 | 27,096.8 | 26,936 to 27,260 | 29 | 165.5 | 12,181.3 | 12,109 to 12,254 |
| 5 | 77.0 | 26,181.8 | 26,026 to 26,339 | 30 | 167.9 | 12,007.1 | 11,936 to 12,079 |
| 6 | 79.7 | 25,294.9 | 25,144 to 25,447 | 31 | 171.3 | 11,768.8 | 11,699 to 11,839 |
| 7 | 82.5 | 24,436.4 | 24,291 to 24,583 | 32 | 173.8 | 11,599.5 | 11,531 to 11,669 |
| 8 | 85.4 | 23,606.6 | 23,466 to 23,749 | 33 | 177.3 | 11,370.6 | 11,303 to 11,439 |
| 9 | 88.5 | 22,779.7 | 22,644 to 22,917 | 34 | 179.9 | 11,206.2 | 11,140 to 11,273 |
| 10 | 91.5 | 22,032.8 | 21,902 to 22,165 | 35 | 183.5 | 10,986.4 | 10,921 to 11,052 |
| 11 | 94.8 | 21,265.8 | 21,139 to 21,394 | 36 | 186.2 | 10,827.1 | 10,763 to 10,892 |
| 12 | 97.4 | 20,698.2 | 20,575 to 20,823 | 37 | 189.9 | 10,616.1 | 10,553 to 10,680 |
| 13 | 100.0 | 20,160.0 | 20,040 to 20,281 | 38 | 192.8 | 10,456.4 | 10,395 to 10,519 |
| 14 | 103.5 | 19,478.3 | 19,363 to 19,595 | 39 | 196.6 | 10,254.3 | 10,194 to 10,316 |
| 15 | 107.2 | 18,806.0 | 18,694 to 18,919 | 40 | 199.5 | 10,105.3 | 10,045 to 10,166 |
| 16 | 110.9 | 18,178.5 | 18,071 to 18,288 | 41 | 203.5 | 9,906.6 | 9,848 to 9,966 |
| 17 | 114.8 | 17,561.0 | 17,457 to 17,666 | 42 | 206.5 | 9,762.7 | 9,705 to 9,821 |
| 18 | 118.8 | 16,969.7 | 16,869 to 17,072 | 43 | 210.7 | 9,568.1 | 9,512 to 9,625 |
| 19 | 123.0 | 16,390.2 | 16,293 to 16,489 | 44 | 218.1 | 9,243.5 | 9,189 to 9,299 |
| 20 | 127.3 | 15,836.6 | 15,743 to 15,932 | 45 | 225.7 | 8,932.2 | 8,879 to 8,986 |
| 21 | 131.8 | 15,295.9 | 15,205 to 15,388 | 46 | 229.1 | 8,799.7 | 8,748 to 8,852 |
| 22 | 136.5 | 14,769.2 | 14,682 to 14,858 | 47 | 233.6 | 8,630.1 | 8,579 to 8,682 |
| 23 | 141.3 | 14,267.5 | 14,183 to 14,353 | 48 | 241.8 | 8,337.5 | 8,288 to 8,387 |
| 24 | 146.2 | 13,789.3 | 13,708 to 13,872 | 49 | 250.3 | 8,054.3 | 8,007 to 8,102 |
| 25 | 151.4 | 13,315.7 | 13,237 to 13,396 | 50 | 254.1 | 7,933.9 | 7,887 to 7,981 |

The decoder goes through the kit's stock OpenROAD flow for ihp-sg13g2 (`flow/run.sh`, `make flow`) with its slow (1.08 V, 125 C) and fast (1.32 V, -40 C) libraries and a 5 % derate on both corners.

The routed decoder has the figures below. The worst setup slack is that of the tone input, whose path into the synchroniser is bounded at 10 ns because tone has no clock of its own; register-to-register paths keep about 3,173 ns of setup slack in the 3,968 ns period. The worst hold slack is that of the code[4] register to its output at the fast corner.

| Figure | Value |
|---|---|
| Cells (flip-flops) | 991 (71) |
| Cell area (um2) | 12,699 |
| Core, utilisation | 176 by 174 um, 41 % |
| Worst setup slack, slow corner (ns) | 9.71 |
| Worst hold slack, fast corner (ns) | 0.112 (0.335 at the slow corner) |
| Detailed-route violations | 0 |

Two parts of that check are left out and stand in `signoff/pending`. The router cannot check the via enclosure rules that the platform writes without a cut class, and no KLayout rule check of the routed decoder was run. Both timing corners read the flow's one nominal extraction, where minimum RC at the fast corner would move the hold slack.

## 8 Power, area and run times

The tone run at tt stops before its end on the kit's models, so power has no signed-off figure. The stand-in with the gate current off reads 53.26, 45.89 and 60.41 uW at tt, ss_cold and ff_hot, against the 150 uW limit at tt. Of that, the switch gate rail takes 2 uA from vdd (2.4 uW at tt) and the clock generator 0.02 uW at tt from vdd (bias and clkgen benches).

The drawn part of the channel is the capacitor array, 288.7 by 385.0 um (0.111 mm2), shown below as drawn by `layout/cap_array.tcl` (`make plot-layout`). The other cells of the channel are schematics. The routed decoder's core is 176 by 174 um.

![Capacitor array](cap_array.png)

The figures below are wall times in the `.ci/run` of commit e68b94c on a clean clone (2026-12-21) on 8 cores of this machine, each run on one ngspice thread beside the others. The transient runs stop early on the kit's models (section 4), so these times are short of what complete runs would take.

| Run | Time |
|---|---|
| model bench at one corner (characterisation of the array, OTAs over 20 seeds, comparator and passives, then the model with both signs of the worst offset) | 180 to 204 s |
| tone bench at one corner (characterisation, then the transistor run to its stop and the model) | 226 to 510 s |
| supply_ripple at one corner or mismatch sample, 15.5 ms, runs that complete | 549 to 805 s |
| decoder bench (characterisation at tt, 50 tones and the interferer alone with both signs of the offset, reset test) | 148 s |
| decoder flow, synthesis to routed layout and timing, 2 threads | 287 s |
| `.ci/run` on a clean clone: build, 259 tests, both sign-off configurations | 1,907 s (191.5 CPU minutes) |
| of which the specification rows of `signoff/squelch.toml` | 1,434 s |
| of which its three planted faults | 387 s |
