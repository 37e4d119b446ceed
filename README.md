# aitch-squelch

aitch-squelch is the sub-audio channel of a land-mobile radio's signalling chip on IHP SG13G2. It is a fully differential fifth-order elliptic switched-capacitor low-pass that takes a CTCSS tone (67.0 to 254.1 Hz) out of received voice and squares it for a tone decoder. Supply ripple on the shared 1.2 V rail becomes common mode in the differential ladder and is removed by the switched-capacitor common-mode feedback of each OTA, whose input common mode (vcmi) is set apart from its output common mode (vcmo) for headroom at 1.08 V.

```
 inp ─┐  ┌──────────┐   ┌──────────────────────────────┐   ┌────────┐   ┌────────────┐
      ├─►│ aa_filter├──►│ ladder: 5 LDI integrators    ├──►│ smooth ├──►│ comparator ├──► tone
 inn ─┘  │ 2 RC     │   │ ota x5, sw, cap_array, reset │   │ RC     │   │ Schmitt    │
         └──────────┘   └──────────────▲───────────────┘   └────────┘   └─────▲──────┘
                          clk ─► clkgen ┘ p1, p2, early phases, rst          │
                          ibias ─► bias ── vbp, vbpc, vbnc, vbn, vcmi, vcmo ──┘
```

## 1 Status

Every block of the channel is built at transistor level and meets its own budget on its block bench at the three corners, except the smoothing pole at ss_cold and the clock generator's cost in Newton iterations. The ladder's capacitor array is drawn with each p net wired as the mirror image of its n net, passes DRC and LVS, and every channel bench simulates its extracted netlist. The switches at vcmi are NMOS switches with half-size dummies whose gates swing to vsw, a quiet rail below vdd made in bias, so that their gate current into the summing nodes is small and does not follow supply ripple. The OTA's common-mode feedback has gain in its error stage, and the clock generator's delays are current-starved stages that keep every node within 20 mV of the rails. Every block bench has also been run at the crossed corners of supply, temperature and passives (section 4).

The whole channel runs through its transistor-level transients only in part. With the kit's PSP 103.6 models, whose gate current is on, ngspice still stops with "timestep too small" in some runs: after a long time step into a fast event (the comparator regenerating, the OTAs' boosters turning on in the supply ramp) a Newton iterate becomes NaN and no shorter step recovers, while every run with the gate current off completes. The channel rows therefore stand in `signoff/pending` with reasons that start with 'tool:'. `make standin` records their figures on a scratch copy of the models with the gate current off, `make record-dense` runs them on the kit's models with shorter steps, `make repro-stop` keeps the smallest reproduction (the comparator bench at slow, cold and 1.32 V), and `doc/failures.md` (sections 5, 22, 23, 35 to 37 and 40) lists every run tried. The real-number channel model (`model/squelch_model.sv`) meets every model row at the three corners, with the worst comparator-referred offset of the OTAs, on parameters that its bench simulates at each corner from the blocks and the extracted array, and the decoder (`rtl/ctcss_decoder.sv`) names all 50 standard tones through it. The nominal supply rejection is met at every corner, with 46.5 dB to spare. psrr_mismatch runs its four mismatch samples at tt, ss_cold and ff_hot: on the kit's models the eight that complete read 62.9 to 91.9 dB at tt, 59.9 dB at ss_cold and 62.5 to 75.5 dB at ff_hot, and the four that stop (three at ss_cold, one at ff_hot) keep the row pending under 'tool:'. With the gate current off all twelve read 58.4 to 77.6 dB. model_match, which compares the tone bench's transistor run with the model, has no figure on the kit's models, because every tone run stops before the 15.5 ms it needs; the stand-in reads 2.5 to 6.8 us. The datasheet is `doc/datasheet.md`.

## 2 Results

Only a `signoff run` whose last line is SIGNOFF PASS is signed off; both configurations are run whole by `.ci/run`. The table gives each channel row's worst figure over the corners where its run completed, its margin against the limit, and the corner that made it. Channel figures come from the `.ci/run` of commit e68b94c on a clean clone on 2026-12-21 (8 cores, section 7), with the switch gate rail of failure notes section 39 and the model with the comparator-referred offset of section 34, on the kit's models with the extracted capacitor array and the other cells from their schematics. The stand-in column comes from `make standin` (doc/records/standin.txt) on the present design, with the gate current off, and is not signed off. The record-dense column comes from `make record-dense` (doc/records/dense.txt), made with the design before the mirrored array, and is not signed off either.

| Row | Limit | Worst figure, kit models | Corner | Margin | Runs that stop (kit models) | make record-dense, kit models, earlier design | Stand-in, present design |
|---|---|---|---|---|---|---|---|
| function_tt: period error from 10 to 25 ms (%) | 5 | none | | | tt at 10.32 ms | 1.12 at tt | 1.05 (tt) |
| function (%) | 5 | none | | | tt at 10.32 ms, ss_cold at 2.73 ms, ff_hot at 9.42 ms | 1.12 at tt; ss_cold stops at 22.6 ms, ff_hot at 15.2 ms | 1.05 (tt) |
| power (uW) | 150 at tt | none | | | tt at 10.32 ms | 51.1 at tt | 53.26 (tt) |
| stability_dm (deg) | 60 | 78.95 | ff_hot | 18.95 | | | |
| stability_cm (deg) | 45 | 62.04 | ss_cold | 17.04 | | | |
| startup: output common mode within 20 mV (ms) | 5 | none | | | tt at 52.2 us, ss_cold at 43.4 us, ff_hot at 42.2 us | 0.12 at tt and ff_hot; ss_cold stops at 39 us | 0.123 (every corner) |
| psrr: 201.6 Hz rail ripple to ladder output (dB) | 40 | 86.48 | ff_hot | 46.48 | | 69.7, 67.8, 49.7 at tt, ss_cold, ff_hot | 80.94 (ff_hot) |
| psrr_mismatch, four samples at each corner (dB) | 40 | none (59.90 on ss_cold sample 2, the worst of the eight that complete) | | | ss_cold samples 1, 3 and 4 at 62.0 us, 2.23 ms and 6.4 ns, ff_hot sample 1 at 3.78 ms | 52.1 to 66.7, the four at tt | 58.37 (ss_cold, sample 2) |
| psrr_stretch (dB, gates nothing) | 55 at tt | 86.81 | tt | 31.81 | | 69.7 | 86.93 (tt) |
| flatness, model (dB) | 1.0 | 0.563 | ff_hot | 0.437 | | | |
| attenuation_300, model (dB) | 30 | 33.63 | tt | 3.63 | | | |
| tone_edges, model, 60 to 200 ms, worst comparator-referred offset (%) | 5 | 0.735 | ff_hot | 4.26 | | | |
| psrr_model, worst OTA coupling of 20 seeds (dB) | 40 | 57.83 | ss_cold | 17.83 | | | |
| tones_named, model and decoder (of 50) | 48 | 50 | every corner | 2 | | | |
| false_opens, model and decoder | 0 | 0 | every corner | 0 | | | |
| model_match, tone bench against the model (us) | 100 | none | | | tt at 10.32 ms, ss_cold at 2.73 ms, ff_hot at 9.42 ms | 11.3 at tt, 7.5 at ss_cold (make record-match) | 6.8 (ff_hot) |
| decoder_bench, failures at tt | 0 | 0 | tt | 0 | | | |
| decoder_reset, unknown output bits | 0 | 0 | tt | 0 | | | |
| flow_setup, worst slack at slow and fast, 5 % derate (ns) | 0 | 9.71 | slow | 9.71 | | | |
| flow_hold, same (ns) | 0 | 0.112 | fast | 0.112 | | | |
| flow_violations, detailed route | 0 | 0 | | 0 | | | |
| array_flatness (dB, signoff/cap_array.toml) | 1.0 | 0.504 | ss_cold | 0.496 | | | |

The model, decoder and flow figures come from the same run; `doc/datasheet.md` gives every row at each corner. The model's figures use the capacitances of the extracted array and the blocks' parameters simulated at each corner, with each OTA's lowest gain and largest supply coupling over 20 mismatch seeds. model_match takes its figure from the tone bench, which compares the first 15 ms of its own transistor run with the model on the same stimulus, with each OTA's nominal gain and coupling and no offset. The model rows take the worst comparator-referred offset of the OTAs over 20 seeds, of either sign (+57.4, +54.3 and +59.6 mV at tt, ss_cold and ff_hot), and hold with it. The tone runs stop at 10.32, 2.73 and 9.42 ms at tt, ss_cold and ff_hot, before the 15.5 ms that the comparison needs (failure notes, section 40).

With the array's wiring mirrored between the halves (failure notes, section 29) and the summing-node switches' gates on vsw (section 39), the supply rejection of the nominal runs reads 86.81, 89.42 and 86.48 dB at tt, ss_cold and ff_hot. The mismatch samples that complete read 65.66, 62.94, 91.93 and 64.68 dB at tt, 59.90 dB (sample 2) at ss_cold and 62.55, 74.93 and 75.46 dB (samples 2 to 4) at ff_hot, and `make record-psrr-samples` reads 62.55 to 75.46 dB on the ten of twelve samples at ff_hot that complete. The OTAs' measured coupling alone keeps the worst sample near 53 dB even with a perfect array, so the samples are held to the specification's 40 dB and the nominal runs to 70 dB.

Further figures of the same runs follow. The output common mode at release is within 0.11 mV of vcmo at every corner and within 3.29 mV on the mismatch samples whose runs reach release. While the switched-capacitor sensing runs, the outputs rest a few millivolts above vcmo, up to 4.36 mV at ff_hot and 6.75 mV on ff_hot sample 2, against the plan's 3 mV (failure notes, section 30).

| Figure | Plan | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Output common-mode error at release, worst OTA (mV) | 10 | -0.036 (samples -3.19, 1.63, -2.04, -2.73) | -0.050 (samples 2 and 3: 1.66, -2.69) | -0.101 (samples -3.29, 1.60, -2.10, -2.88) |
| Output common-mode error over the last eight clock periods of supply_ripple, worst OTA (mV) | 3 | 3.45 (samples 5.32, 5.11, 3.20, 3.99) | 2.19 (sample 2: 4.16) | 4.36 (samples 2 to 4: 6.75, 3.56, 5.19) |
| Newton iterations per clock period (supply_ripple) | 600 (900 aimed at) | 1,017 (samples 1,011, 1,030, 952, 1,053) | 1,114 (sample 2: 1,212) | 1,067 (samples 2 to 4: 1,053, 1,101, 1,127) |
| Mean supply power of the tone run, stand-in with the gate current off (uW) | 150 | 53.26 | 45.89 | 60.41 |

The block figures below come from the block benches at each corner (`signoff sim`, 2026-12-20, after the mends of failure notes section 20; the OTA rows from the `signoff sim` runs of ota_loop on 2026-12-21 with the common-mode feedback of failure notes section 30; the bias, switch and clock generator rows from the `signoff sim` runs of bias_block, sw_block and clkgen_block on 2026-12-21 with the switch gate rail of section 39), and the ladder rows from `scripts/ladder_ratios.py` with ideal OTAs.

| Figure | Bench | tt | ss_cold | ff_hot | Budget or limit |
|---|---|---|---|---|---|
| Ladder flatness 67 to 254.1 Hz (dB) | ratio script | 0.51 | | | 1.0 (specification, on the model) |
| Ladder 150 Hz over 300 Hz (dB) | ratio script | 33.2 | | | 30 (specification, on the model) |
| OTA differential phase margin, worst of 10 (deg) | ota_loop | 79.8 | 80.3 | 79.0 | 60 (specification) |
| OTA common-mode phase margin, worst of 10 (deg) | ota_loop | 62.3 | 62.0 | 63.3 | 45 (specification), 55 (plan) |
| OTA output common-mode error at rest, worst of 10, sense held at the output average (mV) | ota_loop | -0.05 | -0.06 | -0.12 | 3 (plan) |
| OTA DC gain, smallest (dB) | ota_loop | 73.0 | 76.3 | 68.6 | 60 |
| OTA loaded unity-gain frequency, smallest (kHz) | ota_loop | 378 | 400 | 354 | 200 |
| OTA supply current (uA) | ota_loop | 6.41 | 6.21 | 6.59 | 8 |
| Bias current with ibias (uA) | bias_block | 10.84 | 10.03 | 11.18 | 12 |
| vcmo / vcmi (V) | bias_block | 0.504 / 0.277 | 0.548 / 0.300 | 0.460 / 0.252 | 0.50 / 0.25 to 0.30 |
| Switch gate rail vsw (V) / its ripple against the ripple on vdd (dB) | bias_block | 0.942 / -33.1 | 1.005 / -4.4 | 0.818 / -53.7 | printed |
| Switch gate rail drop for a 100 fF line / settling to 1 mV (mV / us) | bias_block | 23.0 / 1.60 | 21.9 / 0.79 | 22.0 / 1.67 | printed |
| Transmission gate on-resistance, worst 0.15 to 0.85 V (kOhm) | sw_block | 17.2 | 320 | 5.83 | 660 at ss_cold |
| Transmission gate injected charge at 0.5 V / open leakage (fC / pA) | sw_block | -0.107 / 0.26 | -0.075 / 0.04 | -0.135 / 5.35 | printed |
| NMOS switch at vcmi, gate from vsw, on-resistance 0.20 to 0.35 V (kOhm) | sw_block | 34.8 | 44.8 | 48.0 | 750 at ss_cold (3 us with 4 pF) |
| NMOS switch injected charge as wired / open leakage (fC / pA) | sw_block | 0.004 / 0.05 | 0.002 / 0.01 | 0.005 / 1.02 | printed |
| NMOS switch gate current into a node at vcmi, closed from vsw / from vdd (pA) | sw_block | 0.11 / 0.87 | 0.03 / 0.06 | 0.30 / 10.39 | printed |
| Clock non-overlap gap (ns) | clkgen_block | 15.1 | 22.4 | 12.3 | 10 at ff_hot |
| Early-phase lead (ns) | clkgen_block | 7.24 | 11.15 | 6.07 | 5 at ff_hot |
| Dummy line rise after its early phase falls (ns) | clkgen_block | 8.26 | 12.41 | 7.13 | printed |
| Phase edge, slowest 10 to 90 % (ns) | clkgen_block | 1.30 | 1.82 | 1.23 | 2 at ss_cold |
| Clock generator node beyond a rail, worst (mV) | clkgen_block | 13.8 | 19.0 | 17.5 | 50 |
| Clock generator power from vdd (uW) | clkgen_block | 0.02 | 0.01 | 0.13 | 2 |
| Clock generator iterations per clock period | clkgen_block | 1,111 | 1,461 | 1,158 | 150 (missed) |
| Comparator hysteresis (mV) | comparator_block | 21.8 | 18.6 | 24.9 | 15 to 30 |
| Comparator delay, 10 mV overdrive (us) | comparator_block | 0.41 | 0.38 | 0.39 | 5 |
| Anti-alias droop 67 to 254.1 Hz (dB) | passives | 0.137 | 0.190 | 0.096 | 0.2 at ss_cold |
| Anti-alias attenuation at 7.81 kHz (dB) | passives | 23.1 | 25.8 | 20.3 | 20 at ff_hot |
| Smoothing pole (kHz) | passives | 1.63 | 1.36 | 1.98 | 1.5 to 2.0 (missed at ss_cold) |
| Smoothing attenuation at 8.064 kHz (dB) | passives | 14.1 | 15.6 | 12.4 | 12 |

The tone run of the stand-in at tt, on the present design with the extracted array and the gate current off (`make standin`, 2026-12-21), is plotted below by `make plot-tone` (`scripts/plot_tone.py`, from the run's own record).

![Tone run at tt, stand-in](doc/tone_tt.png)

## 3 Capacitor array

The ladder's capacitors are drawn as one array of cap_cmim units (`layout/cap_array.tcl`, a Magic script; `make layout`). It holds 194 devices, 97 for each half of the differential ladder: 250 fF units of 12.855 um and one fractional unit for each capacitor that needs one, on a grid of 14 by 16 cells of 15.625 by 21.2 um inside a ring of dummy units. The drawing turned by 180 degrees about the array's centre is the same drawing with every p net and its n net exchanged. A unit of a capacitor's p half and the unit of its n half therefore sit in mirror cells, each p net's tracks, spine and bottom-plate buses are the images of its n net's, and both halves see the same wiring capacitance to every other net and to vss. The two halves of each capacitor have their common centroid at the array's centre, so that a linear gradient leaves the differential ratios unchanged.

Top plates, the summing-node side, are wired on TopMetal1 only, over grounded Metal5 strips. Each row carries a p net on its lower track, leaving the array to the left, and an n net on its upper track, leaving to the right. The summing-node pairs v3_sum, v1_sum, i4_sum and v5_sum, from the middle outwards, each hold both halves in a pair of rows mirrored about the centre and leave along spines covered by Metal5 vss. In these rows the halves change every second column, so that each unit has exactly one neighbour of its own net, which gives the integrating capacitors about as much wiring per farad as the switched capacitors with small fractional units. v3_sum and v1_sum share one more pair of rows, in which each is packed from its own exit end, because the coupling capacitors of one share bottom plates with the other. i2_sum and the five top-plate pairs of the switched capacitors take one row each in the three middle pairs of rows, their units alternating with those of the row's other net. Bottom plates drop to Metal4 buses under each row, which reach Metal3 spines at the left for p nets and at the right for n nets. A Metal2 vss shield lies under the whole array and a substrate ring ties it to vss, so that phase lines routed beneath cannot reach a summing node.

The array is 288.7 by 385.0 um. `signoff/cap_array.toml` holds its DRC, LVS and extraction, the array_flatness row and a planted fault that wires one unit to the other half's bus; `signoff run signoff/cap_array.toml` ends SIGNOFF PASS with array_flatness at 0.503 to 0.504 dB over the three corners. The channel benches of `signoff/squelch.toml` simulate the netlist that signoff extracts from this layout (`make extract`), with the coupling capacitances of its wiring, and `make` stops if that entry is lost (`scripts/array_in_place.py`). The ladder no longer carries estimated wire loads. The wiring between the array and the switches and OTAs is not drawn yet and is not represented.

The figures below are from `signoff sim signoff/cap_array.toml array_ratios --corner CORNER` at each corner (`measure/array_ratios.py`). The bench drives each top-plate net in an AC run and reads the capacitance to every other port, and it reads the p/n balance from the wiring capacitors of the extracted netlist. The asymmetry of a net pair (a, b) is |C(a, b) - C(a', b')|, where a' is the twin of a with p and n exchanged and vss is its own twin.

| Figure | tt | ss_cold | ff_hot | Limit or budget |
|---|---|---|---|---|
| Flatness of the ideal-integrator ladder, 67 to 254.1 Hz (dB) | 0.503 | 0.504 | 0.503 | 1.0 (array_flatness) |
| 150 Hz over 300 Hz of the same ladder (dB) | 33.41 | 33.39 | 33.43 | |
| Worst ratio error against the design (%) | 0.075 | 0.061 | 0.099 | 0.1 (plan) |
| Worst difference between the halves of one capacitor (%) | 0 | 0 | 0 | |
| Unit capacitance with its wiring (fF) | 251.3 | 276.1 | 226.6 | |
| Largest coupling from a summing node to another integrator's output (fF) | 2.68 | 2.68 | 2.68 | |
| Largest p/n wiring asymmetry over every net pair, pn_asymmetry_ff (fF) | 0 | 0 | 0 | |
| Largest p/n wiring asymmetry over pairs with a summing-node or top-plate net, pn_asymmetry_sum_top_ff (fF) | 0 | 0 | 0 | 0.5 |

The extraction gives every net pair and its twin pair the same capacitance to the printed digits. The same bench on the array as drawn before, with nested spines that gave p and n nets different neighbours, read 35.6 fF for both asymmetry figures at tt, from i2_sumn to vss (140.1 fF against 104.5 fF on i2_sump).

The halves of the integrating capacitors have their own centroids within 51 um of the array's centre, and every capacitor's half within 74.6 um, the one-unit capacitors being farthest (`make layout` prints every centroid). Each pair of rows reaches only two top-plate nets on TopMetal1, so that the one-unit capacitors cannot all sit at the centre; that placement stands in `signoff/pending` (failure notes, section 19). The ratio error at ff_hot, also listed there, is now within the plan's 0.1 %.

![Capacitor array](doc/cap_array.png)

## 4 Crossed corners

Every block bench and the startup bench were run once, outside CI, at the crossings that the specified supply and temperature allow: slow and cold at 1.32 V (ss_cold_hv), fast and hot at 1.08 V (ff_hot_lv), and the passives crossed against the transistors (ss devices with bcs resistors and capacitors, ff devices with wcs). `make record-crossed` runs them from `benches/crossed.toml`, a configuration outside `signoff/` with those corners, and writes every printed figure to `doc/records/crossed.txt`. The figures below come from that record, after the mends of failure notes section 20.

| Figure | ss_cold_hv | ff_hot_lv | ss_passive_bcs | ff_passive_wcs | Budget |
|---|---|---|---|---|---|
| OTA common-mode phase margin, worst of 10 (deg) | 57.2 | 60.7 | 60.6 | 58.9 | 45 |
| OTA differential phase margin, worst of 10 (deg) | 80.3 | 78.9 | 79.3 | 79.9 | 60 |
| OTA DC gain, smallest (dB) | 77.1 | 68.2 | 74.3 | 70.9 | 60 |
| OTA loaded unity-gain frequency, smallest (kHz) | 402 | 354 | 468 | 304 | 200 |
| vcmi (V) | 0.301 | 0.252 | 0.243 | 0.312 | 0.25 to 0.30 (missed at three) |
| Comparator hysteresis (mV) | 20.0 | 22.9 | 18.6 | 24.9 | 15 to 30 |
| Switch on-resistance, worst (kOhm) | 26.2 | 11.3 | 320 | 5.83 | 660 |
| Clock gap / early lead (ns) | 15.9 / 5.81 | 22.7 / 8.37 | 21.5 / 7.73 | 18.5 / 6.96 | 10 / 5 |
| Anti-alias droop (dB) / attenuation at 7.81 kHz (dB) | 0.190 / 25.8 | 0.096 / 20.3 | 0.093 / 20.01 | 0.197 / 26.1 | 0.2 / 20 |
| Smoothing pole (kHz) | 1.36 | 1.98 | 2.02 | 1.33 | 1.5 to 2.0 (missed at three) |
| Startup: output common mode within 20 mV (ms) | stops at 67 us | 0.12 | stops at 81 us | 0.12 | 5 |
| Output common-mode error at release, worst OTA (mV) | | -10.4 | | -6.2 | 10 (plan; missed) |

The first record also found the OTA bench reading a common-mode margin of 0 at ss_cold_hv, the comparator bench stopping at ss_cold_hv and the anti-alias attenuation 0.04 dB short at ss_passive_bcs; the benches and the anti-alias capacitors were mended (failure notes, section 20). vcmi, the smoothing pole and the release error stay listed in `signoff/pending`, and the two startup stops are those of section 5. The record was made with the earlier array, switches and common-mode feedback and before the switch gate rail, and the sw bench has since changed how it reads charge and leakage (failure notes, section 28); it has not been rerun.

## 5 Set-up and use

The project needs the tools of this machine kind (xschem, Magic, ngspice 45, Icarus Verilog 13, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Yosys with read_slang, KLayout for the layout picture, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11) and the sign-off command `signoff`. Only a run whose last line is SIGNOFF PASS is signed off. `PDK_ROOT` must be set in the environment. On a fresh machine these two commands do the whole set-up. The first builds the netlists, draws and extracts the capacitor array, and runs the channel model and the decoder at typical (`make model`), each on block parameters that its bench first simulates from the kit's transistors, and prints their figures. On one core (`taskset -c 7`, 2026-12-21) the build took 8 s in a fresh clone and the two benches 8.5 minutes. The second runs the tests.

```
python3 -m pip install -r requirements.txt && make model
make test
```

The transistor-level tone run is `make tone`. It stops with 'timestep too small' on the kit's PSP 103.6 models: after a long time step into a fast event, such as the comparator regenerating, a Newton iterate of the gate-current model becomes NaN, and no shorter step recovers. With the gate current off the same run completes. The rows that this stops stand pending under 'tool:' in `signoff/pending`, and `doc/failures.md` (sections 5, 22, 23 and 35 to 37) gives the runs behind it.

`make signoff` runs `signoff run signoff/squelch.toml` whole; CI runs it and `signoff run signoff/cap_array.toml` from `.ci/run`, which also prints `signoff/pending`. `make layout` draws the array into `build/layout`, `make extract` writes the netlist that the channel benches simulate, and `make plot-layout` writes `doc/cap_array.png`. The following targets write records into `doc/records/`, failures included.

| Target | Record |
|---|---|
| `make record-crossed` | every block bench and startup at the four crossed corners of `benches/crossed.toml` (`crossed.txt`) |
| `make record-dense` | tone, startup and supply_ripple at every corner on the kit's models with 0.5 us steps and densely listed clock edges, from `benches/dense.toml` (`dense.txt`) |
| `make standin` | tone, startup and supply_ripple at every corner, and the four mismatch samples of supply_ripple at every corner, on the gate-current-off models (`standin.txt`) |
| `make record-psrr-samples` | supply_ripple at ff_hot (or `SAMPLES_CORNER`) on the kit's models, nominal and twelve fixed-seed mismatch samples (`psrr_samples.ff_hot.txt`) |
| `make repro-stop` | the comparator bench at slow, cold and 1.32 V with 0.5 us steps, and the reset-time and clock-edge runs of the channel at tt, each with and without gate current (`repro_stop.txt`) |
| `make record-reltol` | tone and supply_ripple at tt with reltol 1e-3 and abstol 1e-10 against 3e-4 and against 1e-4 (`reltol.txt`) |
| `make record-rshunt` | tone at tt with rshunt 1e12 and 1e13 (`rshunt.txt`) |
| `make records` | the passives at every corner and the tone at ss_cold with a source common mode of 0.40 and 0.60 V (`passives.txt`, `source_cm.txt`) |
| `make record-match` | model_match on the tone records that `make record-dense` leaves in `build/record`, at every corner (`match.txt`) |

`make plot-response` and `make plot-psrr` rerun the model benches and `make plot-match` plots the stand-in's tone record at ss_cold, each writing a datasheet plot, `make flow` runs the decoder's OpenROAD flow into `build/flow`, and `make reset-test` runs the decoder's reset test.

The scratch models of `standin`, `repro-stop`, `record-reltol` and `record-rshunt` are a copy of the kit's model files with `swigate` set to 0, made under `build/nogate` by `make nogate-models`; they are never committed and give no signed-off figure. The records of `standin` and `repro-stop` were made on 2026-12-21 on the present design. Those of `record-reltol`, `record-rshunt` and `records` were made with the schematic array and its estimated wire loads, before the array was drawn, and have not been rerun since.

## 6 Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | leaf cells (aa_filter, cap_array, sw, swn, ota, clkgen, smooth, comparator, bias) |
| `spice/` | hand-written levels above them (ladder, squelch) |
| `layout/` | the capacitor array's Magic script |
| `benches/` | ngspice decks and the listed bench clock (`clock.inc`); `benches/blocks/` holds the block benches, `benches/repro/` the stop reproductions, and `crossed.toml` and `dense.toml` the configurations of two record targets |
| `scripts/` | ladder ratios (typed by hand into `xschem/cap_array.sch`, whose netlist `layout/cap_array.tcl` reads), the bench clock's writer, the stand-in and reproduction runners, the build check for the extracted array, the tone, match, response, supply-rejection and layout plots |
| `measure/` | edge-period, ripple-fit, iteration-count and array-ratio measurements used by the benches, and the batch ngspice runner of the project's own decks |
| `model/` | the real-number channel model and its Icarus testbenches, the block characterisation and its decks, the model and decoder benches, and the tone bench's run with its comparison against the model |
| `rtl/` | the CTCSS decoder |
| `benches/logic/` | the decoder's reset test and its unit testbench |
| `flow/` | the decoder's OpenROAD flow settings, constraints and script |
| `tests/` | tests of the measurements, the ratios, the clock, the build check, the model, the characterisation, the plot helpers, the stand-in headers and the decoder testbenches; `tests/faults/` holds planted faults |
| `signoff/` | sign-off configurations of the channel and of the array, the locked limits and the pending list |
| `doc/` | datasheet, design review table, failure notes, recorded runs (`doc/records/`), the plots and the array picture |

## 7 Run time

The plan budgets 600 Newton iterations per clock period on the whole channel, and the rebuilt clock generator aimed at 900. The channel benches read 952 to 1,212 on the supply_ripple runs of this release that complete, against 1,183 to 1,423 with the old clock generator; the clock generator alone reads 1,111 to 1,461 on its own bench (failure notes, sections 13, 16 and 33). Each transient bench's time limit is set from that rate: 75 minutes for tone, whose command also characterises the model, 45 for supply_ripple and 30 for startup.

`.ci/run` prints its own CPU time, the user and system time of every child, as its last line. On a clean clone of commit e68b94c it took 1,907 s on 8 cores with nothing else running and printed 11,491 s (191.5 CPU minutes), under the 210 CPU minutes that keep a 2-core machine inside CI's two hours. It stays under only because its transients stop early: every tone run stops before 10.4 ms of its 25.5 ms, every startup run in the supply ramp, and four of the twelve supply_ripple samples before their end. psrr_mismatch now runs its four samples at every corner, twelve whole-channel runs where it ran four, and by the run times below the same CI run with every transient completing would cost roughly 280 CPU minutes. A second clean-clone run, of commit 5e40066, whose changes after e68b94c are documents and plot targets only, gave the same figures and stop instants and printed 8,032 s (133.9 CPU minutes, 1,319 s wall), so the CPU time of one run moves by a third with the state of the machine. It was not timed on 2 cores. Of the 1,907 s of the first run, the tests took 63 s, `signoff run signoff/cap_array.toml` about 20 s, the specification rows of `signoff/squelch.toml` 1,434 s and its three planted faults 387 s.

The runs below cost most of it, each on one core for the time given (wall time of each run in that CI run, from its run folders).

| Run | Time (s) | Note |
|---|---|---|
| supply_ripple at tt, ss_cold, ff_hot | 584, 668, 687 | all three complete |
| supply_ripple, four mismatch samples at tt | 593, 710, 549, 718 | all four complete |
| supply_ripple, four mismatch samples at ss_cold | 28, 805, 170, 40 | samples 1, 3 and 4 stop at 62.0 us, 2.23 ms and 6.4 ns |
| supply_ripple, four mismatch samples at ff_hot | 199, 656, 639, 664 | sample 1 stops at 3.78 ms |
| tone at tt, ss_cold, ff_hot, with the model's characterisation | 500, 226, 510 | stop at 10.32, 2.73 and 9.42 ms |
| startup at tt, ss_cold, ff_hot | 9, 12, 9 | all three stop in the supply ramp |
| model at tt, ss_cold, ff_hot | 188, 180, 204 | characterisation of the OTAs over 20 seeds, then the rows with both signs of the worst offset |
| decoder bench | 148 | |
| decoder flow, 2 threads | 287 | |
| planted faults (ota_loop, model and decoder benches again) | 387 | |

Each supply_ripple run took 550 to 800 s here against 985 to 1,323 s in the release before, in which more runs shared the machine for longer. The switch gate rail adds twelve transistors to the channel's 480, and the supply_ripple runs read 1,017, 1,114 and 1,067 iterations per clock period at tt, ss_cold and ff_hot against 1,054, 1,153 and 1,100 before it. The CPU time stands in `signoff/pending` as the project's own row.
