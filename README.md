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

Every block of the channel is built at transistor level and meets its own budget on its block bench at the three corners, except the smoothing pole at ss_cold and the clock generator's cost in Newton iterations. In reset each OTA closes its common-mode loop at DC and each output pair is shorted, so the channel starts from a defined operating point with its outputs at vcmo. The clock generator makes its non-overlap and early-phase lead from gate delays.

The whole channel runs through its transistor-level transients only in part. With the kit's PSP 103.6 models, whose gate current is on, ngspice still stops with "timestep too small" at clock edges or in the supply ramp of some runs, while every run with the gate current off completes. The channel rows therefore stand in `signoff/pending` with reasons that start with 'tool:', and `make standin` records their figures on a scratch copy of the models with the gate current off. `make repro-stop` keeps the reproductions, and `doc/failures.md` (section 5) lists every run tried. The channel model, the decoder and the capacitor array's layout are not built yet.

## 2 Results

The channel figures below are on the schematic netlists (estimated wire loads, no extraction). The kit-model columns come from the `signoff run` of `.ci/run` on a clean clone of this release (8 cores, 2026-12-20), and the stand-in columns from `make standin` (doc/records/standin.txt), which is not signed off. "Stops" gives the instant at which ngspice stopped.

| Row or figure | Limit | Kit models, tt | ss_cold | ff_hot | Stand-in, tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| function_tt, function: period error from 10 to 25 ms (%) | 5 | stops at 7.85 ms | 1.02 | stops at 5.27 ms | 1.06 | 1.01 | 0.41 |
| power (uW) | 150 at tt | stops at 7.85 ms | 44.4 | stops | 51.1 | 44.4 | 58.1 |
| startup: output common mode within 20 mV (ms) | 5 | stops at 58 us | stops at 71 us | 0.12 | 0.12 | 0.12 | 0.12 |
| psrr: 201.6 Hz rail ripple to ladder output (dB) | 40 | 98.3 | stops at 3.78 ms | 98.2 | 101.8 | 100.6 | 94.8 |
| psrr_mismatch, four samples at tt (dB) | 40 | 49.7, stops at 11.1 ms, 52.7, 72.8 | | | not run | | |
| psrr_stretch (dB) | 55 at tt, gates nothing | 98.3 | | | 101.8 | | |
| output common-mode error at release, worst OTA (mV) | 10 (plan) | -7.2 (samples -1.8, -11.6, -10.2, 9.0) | -4.7 | -9.6 | -7.2 | -4.7 | -9.6 |
| first OTA's input common mode, tone run (mV) | vcmi 277, 300, 252 | 276 to 7.85 ms | 297 | 267 to 5.27 ms | 268 | 293 | 267 |
| summing-node common mode against vcmi, 1 ms after release (mV) | printed | stops | stops | 11.0 | -0.90 | -0.39 | 3.76 |
| vcmo in reset / vcmi before release, against running values (mV) | 10 (plan) | stops | stops | 0.03 / 0.04 | 0.00 / 0.00 | 0.00 / 0.00 | 0.00 / 0.01 |
| Newton iterations per clock period (tone, startup, supply_ripple) | 600 (plan) | ripple 1,214 | tone 1,417 | startup 1,154, ripple 1,337 | 1,366, 1,319, 1,206 | 1,435, 1,489, 1,348 | 1,417, 1,317, 1,339 |

With mismatch the output common-mode error at release reaches 11.6 mV in one sample, past the plan's 10 mV (failure notes, section 17). With the gate current on, the summing-node common mode at ff_hot sits 11 mV above vcmi 1 ms after release, against 3.8 mV with it off, because the input pair's gate current loads the summing nodes.

The block figures below come from the block benches at each corner (`signoff sim`), and the ladder rows from `scripts/ladder_ratios.py` with ideal OTAs.

| Figure | Bench | tt | ss_cold | ff_hot | Budget or limit |
|---|---|---|---|---|---|
| Ladder flatness 67 to 254.1 Hz (dB) | ratio script | 0.51 | | | 1.0 (specification, on the model) |
| Ladder 150 Hz over 300 Hz (dB) | ratio script | 33.2 | | | 30 (specification, on the model) |
| OTA differential phase margin, worst of 10 (deg) | ota_loop | 79.8 | 80.3 | 78.9 | 60 (specification) |
| OTA common-mode phase margin, worst of 10 (deg) | ota_loop | 58.9 | 58.3 | 59.8 | 45 (specification) |
| OTA DC gain, smallest (dB) | ota_loop | 73.0 | 76.3 | 68.5 | 60 |
| OTA loaded unity-gain frequency, smallest (kHz) | ota_loop | 378 | 400 | 354 | 200 |
| OTA supply current (uA) | ota_loop | 6.43 | 6.22 | 6.63 | 8 |
| Bias current with ibias (uA) | bias_block | 8.92 | 8.63 | 9.25 | 12 |
| vcmo / vcmi (V) | bias_block | 0.504 / 0.277 | 0.548 / 0.300 | 0.460 / 0.252 | 0.50 / 0.25 to 0.30 |
| Switch on-resistance, worst 0.15 to 0.85 V (kOhm) | sw_block | 17.2 | 316 | 5.83 | 660 at ss_cold |
| Clock non-overlap gap (ns) | clkgen_block | 19.1 | 21.5 | 18.5 | 10 at ff_hot |
| Early-phase lead (ns) | clkgen_block | 6.84 | 7.73 | 6.96 | 5 at ff_hot |
| Phase edge, slowest 10 to 90 % (ns) | clkgen_block | 0.87 | 1.25 | 0.79 | 2 at ss_cold |
| Clock generator power (uW) | clkgen_block | 0.03 | 0.02 | 0.18 | 2 |
| Clock generator iterations per clock period | clkgen_block | 792 | 1,036 | 813 | 150 (missed) |
| Comparator hysteresis (mV) | comparator_block | 21.8 | 18.6 | 25.0 | 15 to 30 |
| Comparator delay, 10 mV overdrive (us) | comparator_block | 0.43 | 0.41 | 0.43 | 5 |
| Anti-alias droop 67 to 254.1 Hz (dB) | passives | 0.136 | 0.189 | 0.096 | 0.2 at ss_cold |
| Anti-alias attenuation at 7.81 kHz (dB) | passives | 23.1 | 25.8 | 20.2 | 20 at ff_hot |
| Smoothing pole (kHz) | passives | 1.63 | 1.36 | 1.98 | 1.5 to 2.0 (missed at ss_cold) |
| Smoothing attenuation at 8.064 kHz (dB) | passives | 14.1 | 15.6 | 12.4 | 12 |

The tone run of the stand-in at tt is plotted below by `make plot-tone` (`scripts/plot_tone.py`, from the run's own record).

![Tone run at tt, stand-in](doc/tone_tt.png)

## 3 Set-up and use

The project needs the tools of this machine kind (xschem, ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11) and the sign-off command `signoff`. Only a run whose last line is SIGNOFF PASS is signed off. `PDK_ROOT` must be set in the environment. On a fresh machine these two commands do the whole set-up; the first builds the netlists and runs the tone bench at typical and prints its figures, the second runs the tests.

```
python3 -m pip install -r requirements.txt && make tone
make test
```

`make signoff` runs `signoff run signoff/squelch.toml` whole, as CI does from `.ci/run`, which also prints `signoff/pending`. The following targets write records into `doc/records/`, failures included.

| Target | Record |
|---|---|
| `make standin` | tone, startup and supply_ripple at every corner on the gate-current-off models (`standin.txt`) |
| `make repro-stop` | the reset-time and clock-edge stops at tt, with and without gate current (`repro_stop.txt`) |
| `make record-reltol` | tone and supply_ripple at tt with reltol 1e-3 and abstol 1e-10 against 3e-4 and against 1e-4 (`reltol.txt`) |
| `make record-rshunt` | tone at tt with rshunt 1e12 and 1e13 (`rshunt.txt`) |
| `make records` | the passives at every corner and the tone at ss_cold with a source common mode of 0.40 and 0.60 V (`passives.txt`, `source_cm.txt`) |

The scratch models of the first three are a copy of the kit's model files with `swigate` set to 0, made under `build/nogate` by `make nogate-models`; they are never committed and give no signed-off figure.

## 4 Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | leaf cells (aa_filter, cap_array, sw, ota, clkgen, smooth, comparator, bias) |
| `spice/` | hand-written levels above them (ladder, squelch) |
| `benches/` | ngspice decks and the listed bench clock (`clock.inc`); `benches/blocks/` holds the block benches and `benches/repro/` the stop reproductions |
| `scripts/` | ladder ratios (typed by hand into `xschem/cap_array.sch`), the bench clock's writer, the stand-in and reproduction runners, the tone plot |
| `measure/` | edge-period, ripple-fit and iteration-count measurements used as bench post scripts |
| `tests/` | tests of the measurements, the ratios and the clock; `tests/faults/` holds planted faults |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design review table, failure notes, recorded runs (`doc/records/`) and the tone plot |

## 5 Run time

The plan budgets 600 Newton iterations per clock period on the whole channel. The channel benches read 1,150 to 1,490 at every corner, on the kit's models where a run completes and on the stand-in, about twice the budget; the clock generator alone reads 790 to 1,040 on its own bench (failure notes, sections 13 and 16). Each transient bench's time limit is set from that rate: 60 minutes for tone, 45 for supply_ripple and 30 for startup. The longest run, tone at ss_cold, took 27.6 minutes.

The `.ci/run` of this release on a clean clone took 1,837 s on 8 cores (build and tests under a minute, the spec group 1,656 s, the planted fault 166 s); one other ngspice run shared the machine for its first quarter hour. The build and `signoff run` of the same release under `taskset -c 0,1` took 3,843 s on 2 cores (the spec group 3,597 s, the planted fault 244 s), with the same verdict. Runs that stop end early; a channel whose every run completed would add about 80 minutes of simulation, which puts the 2-core time near CI's two-hour limit.
