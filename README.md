# LESTA

LESTA is a low-noise, fully differential baseband amplifier for one I or Q channel of a zero-IF
receiver in SKY130. It follows a passive mixer through 1 kΩ input resistors and drives the
channel filter with 20 dB of closed-loop gain at an output common mode of 0.9 V. It runs from
1.62 to 1.98 V over −40 to 85 °C.

The core is a two-stage Miller OTA. Its PMOS input pair is a square-law pair sized from its
third-harmonic estimate, HD3 = (Vd/Vov)²/32 (*Notes for the Analog Electronics course*,
Sampietro, section 7.4.1), where Vd is the pair's peak differential input. The same overdrive sets
the noise and the tail headroom at the slow, cold corner. At Vov 0.09 V the estimate is −103 dBc
at 400 mVpp and 1 MHz, where the transistors give −103.3 dBc at tt. A degenerated CMFB pair holds
the output common mode at vocm, and res_high_po resistors close the loop with a 10:1 ratio.

```
                  ┌──────── Rf 10 kΩ ◄──────────────────── outn
 inp ── Ri 1 kΩ ──┴─ xp ─►┐                          ┌─► outp ─┬── 2 pF a side and
                          │  stage 1  ──►  stage 2   │         │   20 kΩ across (filter)
 inn ── Ri 1 kΩ ──┬─ xn ─►┘  PMOS pair     CS NMOS,  └─► outn ─┤
                  │                        Miller Cc           │
                  └──────── Rf 10 kΩ ◄──────────────────── outp │
                              ▲ vcmfb                          │
 ibias ─► bias (replica) ─────┤         CMFB ◄── sensp, sensn ◄┘
                              └──────── (sense node against vocm)
```

## Results

The table is the specification's rows as the run of `signoff run signoff/lesta.toml` on 2026-12-25 (signoff 1.6c,
schematic netlists with estimated wire loads) left them in build/signoff/lesta/spec/table.md. Each
figure is the worst over the five locked corners, and CMRR the worst of 30 mismatch samples at
each corner. Every figure comes from the schematic, because the core is not drawn yet.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| noise, input-referred at 1 MHz | ≤ 18 nV/√Hz | 10.77 | ss_hot | met |
| noise_stretch | ≤ 10 nV/√Hz | 10.77 | ss_hot | missed (stretch, gates nothing) |
| gain at 100 kHz | 19.5 to 20.5 dB | 19.65 | ff_hot | met |
| bandwidth, −3 dB | ≥ 10 MHz | 14.52 | ss_hot | met |
| pm_dm, differential loop | ≥ 55° | 80.2 | ff_cold | met |
| pm_cm, common-mode loop | ≥ 50° | 62.5 | ff_hot | met |
| hd3 at 400 mVpp and 1 MHz | ≤ −60 dBc | −97.5 | ff_hot | met |
| cmrr at 1 MHz | ≥ 50 dB | 57.7 | ff_hot, sample 2 | met |
| idd at tt | ≤ 2 mA | 1.333 | tt | met |
| function_tt, transient tone gain | 19.5 to 20.5 dB | 19.80 | tt | met |
| function, transient tone gain | 19.5 to 20.5 dB | 19.65 | ff_hot | met |
| startup, output common-mode error | ≤ 20 mV | 8.3 | ff_hot | met |
| model_noise, model against transistors | ≤ 1.5 dB | | | pending: no model yet |
| cm_crossover (the project's own row) | ≤ 15 MHz | 10.8 | ff_cold | met |
| startup_mismatch (the project's own row) | ≤ 20 mV in 30 samples | 38.4 | tt, sample 25 | missed, pending |

The same run printed these extra figures, which gate nothing. The OTA's open-loop HD3 at
400 mVpp is −83.8 dBc at ff_hot and −88.5 dBc at ss_hot. The flicker corner of the input-referred
noise is 71 to 141 kHz, highest at ff_cold. The differential loop crosses over at 12.0 to
19.2 MHz.

signoff/pending lists what is not met or not built yet, each with its reason. It holds the model
and its row, the output common-mode error over mismatch, the drawn core, the datasheet, two
planted faults and the crossing runs.

## Usage

You need the SKY130 PDK under `PDK_ROOT`, ngspice, Python 3 with numpy, scipy, matplotlib and
pytest, and `signoff`, the project's sign-off command, which is installed on the machine and
tested apart from the project. Only a run whose last line is SIGNOFF PASS is signed off. A run
that ends in SIGNOFF OPEN has failed only on rows listed in signoff/pending.

| Command | What it does |
|---|---|
| `make` | runs every bench once at the typical corner and prints its figures |
| `make test` | runs the unit tests, prints signoff/pending, then `signoff run` on each configuration in signoff/ (what CI runs) |

While you design, run one bench at one corner, for example
`signoff sim signoff/lesta.toml loop --corner tt`. A whole `signoff run` takes about a minute on
eight cores.

## Ports

| Port | Use |
|---|---|
| inp, inn | mixer outputs, common mode 0.45 to 0.55 V |
| outp, outn | to the channel filter, 2 pF a side and 20 kΩ across |
| vocm | output common-mode reference, 0.9 V through 1 kΩ; it drives only a CMFB gate |
| ibias | 10 µA sunk by the core's NMOS diode, from a current source at vdd |
| vdd, vss | 1.62 to 1.98 V; the body of every res_high_po is on vss |

lesta_core also has sensp and sensn, the far ends of the CMFB sense resistors. The top cell ties
them to the outputs, and the loop bench breaks both loops there.

## Files

| Folder | Contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block: lesta_bias, lesta_stage1, lesta_stage2, lesta_cmfb, lesta_core, lesta_unit, lesta_fb and the top lesta |
| benches/ | one ngspice deck a bench, and hd3_fft.py, the FFT that the hd3 bench runs after each transient |
| signoff/ | lesta.limits.toml (locked copy of the specification's limits), lesta.toml and pending |
| tests/ | unit tests of hd3_fft.py with their inputs in tests/cases/, and planted faults in tests/faults/ |
| doc/ | design_review.rst and failures.rst |

Every capacitor named `cw_` is an estimated wire load. These are the only ideal elements in the
circuits. lesta_core loses them when its layout is extracted, and lesta_fb, which stays a
schematic, keeps them. Every MOSFET has
junction areas and perimeters, and every matched copy is a repeated instance, never `m=`.
