# vitrogain_frontamp

A wideband, linear receive front amplifier for a copper and optical network-link chip, as a hard analog IP on SKY130. It gives 16.2 dB of differential pin gain at typical (15.7 to 17.5 dB over the corners), flat from 10 MHz to past 800 MHz, with a resistive 100 ohm differential input match and no inductor. A test mode lets a production tester check the gain at 10 MHz with one tone and a DC voltmeter. It replaces a narrowband, inductively matched input stage.

```
 tone ─[T-switch]─Cinj─Rinj─┐
                            ▼
 inp ──┬──────────► vg_stage1 ──x1p/x1n──► vg_stage2 ──┬──► outp
 inn ──┤           (Rf, RL ∥ bleed)      (Cc, RG, RS,  ├──► outn
       │                                  RT, RD, vg_ail)│
       │        ┌── divider 3-2-3 units ◄──[TG]────────┘
       ▼        ▼
   [detector mux] ─► detector ─► average ─► det_out
                     reference detector ─► det_ref
 ibias ─► vg_bias: gain-tracking reference, VG2, VOCM = VDD/3, replica + OTA ─► pbl
 test_en, det_sel ─► decode ─► switch drives
```

The first stage is an NMOS pair with resistive shunt feedback, whose feedback resistor sets the input resistance. The second stage is AC-coupled, source degenerated, and loaded by PMOS active inductors: a diode-connected PMOS whose gate is reached through a series resistor, with a MIM capacitor from gate to supply. A half-size replica of one second-stage half, closed by an OTA onto the bleed gates, holds the output common mode at VDD/3, and the midpoint of the second stage's output resistor returns to the replica node so that the loop corrects the stage too. The stage currents follow a reference that rises with temperature and falls with the poly corner, which holds the first stage's gm R. Every block is hand-written SPICE in `cells/`, one block a file, and both gain stages are drawn by `layout/vg_stages.py` (see [doc/layout.rst](doc/layout.rst)). The datasheet is [doc/datasheet.rst](doc/datasheet.rst).

## Results

Worst figure over the four corners of the specification (tt; ss at 1.71 V and 85 C; ss at 1.71 V and -40 C; ff at 1.89 V and -40 C, with the resistor and capacitor corners) and, where the row says so, over ten fixed-seed mismatch samples at tt. Every figure comes from the extracted layout of both gain stages (capacitance only), simulated with `vg_bias` and `vg_testmode` from their schematics, which signoff reports as "on the schematic" because those two blocks are not drawn. None comes from the model, which is not built yet.

Run: `signoff run signoff/frontamp.toml` on 2026-12-24, verdict SIGNOFF OPEN, in 10.7 minutes on eight cores (78 CPU minutes). The open items are the model, the logic and its flow, listed in `signoff/pending`. `signoff run signoff/vg_stage1.toml` and `signoff/vg_stage2.toml` end SIGNOFF PASS. The schematic column comes from `signoff sim signoff/frontamp.toml ... --schematic` on the same day, with the stages' wiring left out.

| Row | Figure | Limit | Worst, extracted | At | Typical | Worst, schematic |
| --- | --- | --- | --- | --- | --- | --- |
| gain | ac.gain_100m_db | at least 12 dB | 15.7 dB | ss_hot | 16.2 dB | 15.8 dB (ss_hot) |
| flatness | ac.flat_dev_db | at most 3 dB | 1.37 dB | ss_cold | 0.8 dB | 0.886 dB (ss_cold) |
| peaking | ac.peaking_db | at most 1.5 dB | 0.0194 dB | ss_cold | 0.00896 dB | 0.0113 dB (ss_cold) |
| s11 | ac.s11_max_db | at most -10 dB | -16.4 dB | ss_hot | -29.8 dB | -17.6 dB (ss_hot) |
| noise_figure | noise.nf_400m_db | at most 6.5 dB | 5.84 dB | ss_hot | 5.52 dB | 5.87 dB (ss_hot) |
| hd3 | hd3.hd3_dbc | at most -40 dBc | -52.7 dBc | ss_hot | -55.1 dBc | -52.9 dBc (ss_hot) |
| testmode | testmode.gain_err_db | at most 1 dB | 0.152 dB | ss_hot | 0.149 dB | 0.223 dB (tt) |
| power | power.power_mw | at most 32 mW, tt only | 30.5 mW | tt | 30.5 mW | 30.6 mW (tt) |
| function_tt, function | function.gain_db | at least 12 dB | 15.7 dB | ss_hot | 16.2 dB | 15.7 dB (ss_hot) |
| gain_mismatch | ac.gain_100m_db | at least 12 dB | 16.0 dB | tt, sample 5 | | 16.0 dB (tt sample 10) |
| s11_mismatch | ac.s11_max_db | at most -10 dB | -28.0 dB | tt, sample 6 | | -28.1 dB (tt sample 10) |
| testmode_mismatch | testmode.gain_err_db | at most 1 dB | 0.325 dB | tt, sample 10 | | 0.265 dB (tt sample 6) |
| stability | stability.mu_min | at least 1 | 1.07 | ss_cold | 1.1 | 1.26 (ss_cold) |
| cm_loop | stability.cm_pm_deg | at least 45 deg | 85.5 deg | ff_cold | 86.4 deg | 85.4 deg (ff_cold) |
| startup | startup.settle_us | at most 10 us | 2.94 us | ss_cold | 2.7 us | 2.9 us (ss_cold) |
| testmode_open (project) | testmode_open.gain_err_db | at most 1 dB | 0.309 dB | ss_cold | 0.149 dB | 0.295 dB (ss_hot) |
| testmode_floating (project) | testmode_floating.gain_err_db | at most 1 dB | 0.364 dB | ff_cold | 0.0535 dB | 0.411 dB (ss_cold) |
| load_overdrive (project) | dc.load_overdrive_v | at least 0.2 V | 0.252 V | ss_cold | 0.545 V | 0.252 V (ss_cold) |
| output_cm (project) | dc.ocm_err_mv | at most 25 mV | 3.75 mV | ss_cold | 1.14 mV | 4.31 mV (ss_cold) |
| output_cm_mismatch (project) | dc.ocm_err_mv | at most 25 mV | 14.4 mV | tt, sample 3 | | 8.26 mV (tt sample 4) |
| iip3_transistor (project) | hd3.iip3_est_dbm | at least -5 dBm | -4.76 dBm | ss_cold | -2.89 dBm | -4.54 dBm (ss_cold) |
| gain_ceiling (project) | ac.gain_100m_db | at most 18.5 dB | 17.5 dB | ss_cold | 16.2 dB | 17.6 dB (ss_cold) |
| model_agreement, iip3, sfdr | model.* | | not built | | | |
| logic_bench, logic_reset, flow_* | logic.*, flow.* | | not built | | | |

The stages' own rows, on their extracted layouts at tt, ss_hot and ff_cold, are in `doc/layout.rst`. The crossings of the corners' ranges are in `doc/crossings.rst`, and 100 mismatch samples in `doc/mismatch.rst`. The noise figure at ss, 85 C with low resistors (6.11 dB) meets the specification but not the 5.9 dB that the re-balance aimed at, which `signoff/pending` lists.

## Commands

| Command | What it does |
| --- | --- |
| `make typical` | installs the Python packages, then draws the gain stages, then runs every bench of the whole circuit at typical and prints its figures (`signoff sim`, extracted stages) |
| `make test` | the Python tests, then `make layout`, the two stage configurations and `signoff run signoff/frontamp.toml` whole, then prints `signoff/pending` |
| `make crossings` | ac, noise, hd3, function, dc and testmode at the crossings of the corners' ranges, outside CI (results in doc/crossings.rst) |
| `make mismatch` | ac, dc and testmode over 100 fixed-seed mismatch samples at tt, outside CI (results in doc/mismatch.rst) |
| `make split` | each stage's own HD3 and the stage-2 pair's headroom at tt, ss_hot, ss_cold and ff_hot_low (results in doc/sizing.rst) |
| `make gmid`, `make plots` | the gm/ID tables and their plot, and the datasheet's curves from the last whole run |
| `make layout`, `make layout-plots` | draws both gain stages into `build/gds/` with gdstk, and plots them into `doc/figures/` |
| `make stages` | `make layout`, then `signoff run` on `signoff/vg_stage1.toml` and `signoff/vg_stage2.toml`: DRC, LVS, extraction and each stage's own row at three corners |

`make test` is the test command, and `.ci/run` calls it.

## Tools

The project needs `signoff`, the machine's sign-off command, which runs the benches at every corner and mismatch sample, holds each figure to its row and plants the faults. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

It also needs ngspice, Magic, Netgen and KLayout (through signoff), the SKY130 kit under `$PDK_ROOT`, make, and Python 3.11 with numpy, pytest, matplotlib and gdstk (`requirements.txt`).

## Layout of the repository

| Folder | Contents |
| --- | --- |
| `cells/` | `vg_stage1`, `vg_stage2`, `vg_ail`, `vg_bias`, `vg_testmode`, `vg_core` (the four leaves with vrep and vsns as ports) and the top `vg_frontamp` |
| `benches/` | plain ngspice decks, one a bench |
| `layout/` | the gdstk script that draws `vg_stage1` and `vg_stage2`, and the plot of each |
| `vitrogain/` | gm/ID table builder, detector readout, noise, spectrum and two-port measurements, datasheet plots |
| `signoff/` | the configurations of the amplifier and of each drawn stage, the locked limits and the pending list |
| `tests/` | tests of the Python code, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | datasheet, sizing, layout, crossings, mismatch, design review and design failures |
| `crossings/` | the crossing corners and the distortion-split bench for `make crossings` and `make split` |
