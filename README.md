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

Every block of the channel is built at transistor level as a first cut and meets its own budget at the three corners on its block bench. The whole channel does not yet run through a transistor-level transient: ngspice stops with "timestep too small" within the first few milliseconds of the tone, start-up and ripple benches. A scratch run with the kit's PSP gate-current model switched off completed, which places the cause in that model's numerics in this circuit. The rows that need those runs are open in `signoff/pending`, and `doc/failures.md` records what was tried. The channel model, the decoder and the capacitor array's layout are not built yet.

## 2 Results

The figures below come from `signoff sim signoff/squelch.toml BENCH --corner CORNER` on the schematic netlists (estimated wire loads, no extraction), except the ladder row, which is printed by `scripts/ladder_ratios.py` with ideal OTAs.

| Figure | Bench | tt | ss_cold | ff_hot | Budget or limit |
|---|---|---|---|---|---|
| Ladder flatness 67 to 254.1 Hz (dB) | ratio script | 0.51 | | | 1.0 (specification, on the model) |
| Ladder 150 Hz over 300 Hz (dB) | ratio script | 33.2 | | | 30 (specification, on the model) |
| OTA differential phase margin, worst of 10 (deg) | ota_loop | 79.7 | 80.3 | 78.9 | 60 (specification) |
| OTA common-mode phase margin, worst of 10 (deg) | ota_loop | 58.7 | 58.1 | 59.7 | 45 (specification) |
| OTA DC gain, smallest (dB) | ota_loop | 73.0 | 76.3 | 68.5 | 60 |
| OTA loaded unity-gain frequency, smallest (kHz) | ota_loop | 378 | 400 | 354 | 200 |
| OTA supply current (uA) | ota_loop | 6.43 | 6.22 | 6.63 | 8 |
| Bias current with ibias (uA) | bias_block | 8.92 | 8.63 | 9.25 | 12 |
| vcmo / vcmi (V) | bias_block | 0.504 / 0.277 | 0.548 / 0.300 | 0.460 / 0.252 | 0.50 / 0.25 to 0.30 |
| Switch on-resistance, worst 0.15 to 0.85 V (kOhm) | sw_block | 17.2 | 316 | 5.83 | 660 at ss_cold |
| Clock non-overlap gap (ns) | clkgen_block | 306 | 432 | 247 | 100 at ff_hot |
| Early-phase lead (ns) | clkgen_block | 150 | 214 | 121 | 50 at ff_hot |
| Comparator hysteresis (mV) | comparator_block | 21.8 | 18.6 | 25.0 | 15 to 30 |
| Comparator delay, 10 mV overdrive (us) | comparator_block | 0.43 | 0.41 | 0.43 | 5 |
| Anti-alias droop 67 to 254.1 Hz (dB) | passives | 0.136 | 0.189 | 0.096 | 0.2 at ss_cold |
| Anti-alias attenuation at 7.81 kHz (dB) | passives | 23.1 | 25.8 | 20.2 | 20 at ff_hot |
| Smoothing pole (kHz) | passives | 1.63 | 1.36 | 1.98 | 1.5 to 2.0 (missed at ss_cold) |
| Smoothing attenuation at 8.064 kHz (dB) | passives | 14.1 | 15.6 | 12.4 | 12 |
| Channel rows (function, power, start-up, supply rejection) | tone, startup, supply_ripple | not measured | not measured | not measured | see section 1 |

## 3 Set-up and use

The project needs the tools of this machine kind (xschem, ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11) and the sign-off command `signoff`. Only a run whose last line is SIGNOFF PASS is signed off. On a fresh machine these two commands do the whole set-up; the first builds the netlists and runs the tone bench at typical and prints its figures, the second runs the tests.

```
python3 -m pip install -r requirements.txt && make tone
make test
```

`make signoff` runs `signoff run signoff/squelch.toml` whole, as CI does from `.ci/run`, which also prints `signoff/pending`.

## 4 Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | leaf cells (aa_filter, cap_array, sw, ota, clkgen, smooth, comparator, bias) |
| `spice/` | hand-written levels above them (ladder, squelch) |
| `benches/` | ngspice decks; `benches/blocks/` holds the block benches |
| `scripts/` | ladder ratio computation, whose table is typed by hand into `xschem/cap_array.sch` |
| `measure/` | edge-period and ripple-fit measurements used as bench post scripts |
| `tests/` | tests of the measurements and the ratios; `tests/faults/` holds planted faults |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design review table, failure notes and recorded runs (`doc/records/`, written by `make records`) |

## 5 Run time

The plan assumed about 900 Newton iterations per clock period for the whole channel. Scratch runs of the start-up deck at tt measured about 350 iterations per clock with ideal phase sources at reltol 1e-3, and 1,500 to 4,400 with the transistor clock generator (reltol 1e-3 and 1e-4), about 2.5 to 3.4 ms of CPU per iteration. At 4,400 iterations per clock a 25 ms tone run takes about 45 minutes of CPU. The bench time limits stay at 30 minutes until a whole-channel run completes and the 8-core and 2-core times of a signoff run can be recorded.
