# vitrogain_frontamp

A wideband, linear receive front amplifier for a copper and optical network-link chip, as a hard analog IP on SKY130. It gives 17.4 dB of differential pin gain at typical, flat from 10 MHz to past 800 MHz, with a resistive 100 ohm differential input match and no inductor. A test mode lets a production tester check the gain at 10 MHz with one tone and a DC voltmeter. It replaces a narrowband, inductively matched input stage.

```
 tone ─[T-switch]─Cinj─Rinj─┐
                            ▼
 inp ──┬──────────► vg_stage1 ──x1p/x1n──► vg_stage2 ──┬──► outp
 inn ──┤           (Rf, RL ∥ bleed)      (Cc, RG, RS,  ├──► outn
       │                                  RT, vg_ail)  │
       │        ┌── divider 3-2-3 units ◄──[TG]────────┘
       ▼        ▼
   [detector mux] ─► detector ─► average ─► det_out
                     reference detector ─► det_ref
 ibias ─► vg_bias: mirrors, VG2, VOCM = VDD/3, replica + OTA ─► pbl
 test_en, det_sel ─► decode ─► switch drives
```

The first stage is an NMOS pair with resistive shunt feedback, whose feedback resistor sets the input resistance. The second stage is AC-coupled, source degenerated, and loaded by PMOS active inductors: a diode-connected PMOS whose gate is reached through a series resistor, with a MIM capacitor from gate to supply. A half-size replica of one second-stage half, closed by an OTA onto the bleed gates, holds the output common mode at VDD/3. Every block is hand-written SPICE in `cells/`, one block a file. The datasheet is [doc/datasheet.rst](doc/datasheet.rst).

## Results

Worst figure over the four corners of the specification (tt; ss at 1.71 V and 85 C; ss at 1.71 V and -40 C; ff at 1.89 V and -40 C, with the resistor and capacitor corners) and, where the row says so, over ten fixed-seed mismatch samples at tt. Every figure comes from the schematic with estimated wire loads. None comes from an extracted layout or from the model, which are not built yet.

Run: `signoff run signoff/frontamp.toml` on 2026-12-24, verdict SIGNOFF OPEN (the open items are the model, the logic and its flow, listed in `signoff/pending`).

| Row | Figure | Limit | Worst | At | Typical |
| --- | --- | --- | --- | --- | --- |
| gain | ac.gain_100m_db | at least 12 dB | 17.44 dB | tt | 17.44 dB |
| flatness | ac.flat_dev_db | at most 3 dB | 1.02 dB | ss_cold | 0.50 dB |
| peaking | ac.peaking_db | at most 1.5 dB | 0.013 dB | ss_cold | 0.004 dB |
| s11 | ac.s11_max_db | at most -10 dB | -19.0 dB | ss_hot | -32.8 dB |
| noise_figure | noise.nf_400m_db | at most 6.5 dB | 5.48 dB | ss_hot | 5.36 dB |
| hd3 | hd3.hd3_dbc | at most -40 dBc | -49.0 dBc | ss_hot | -56.9 dBc |
| testmode | testmode.gain_err_db | at most 1 dB | 0.30 dB | ss_cold | 0.035 dB |
| power | power.power_mw | at most 32 mW, tt only | 30.05 mW | tt | 30.05 mW |
| function_tt, function | function.gain_db | at least 12 dB | 17.40 dB | tt | 17.40 dB |
| gain_mismatch | ac.gain_100m_db | at least 12 dB | 17.23 dB | tt, 10 samples | |
| s11_mismatch | ac.s11_max_db | at most -10 dB | -30.6 dB | tt, 10 samples | |
| testmode_mismatch | testmode.gain_err_db | at most 1 dB | 0.32 dB | tt, 10 samples | |
| stability | stability.mu_min | at least 1 | 1.37 | ss_cold | 1.43 |
| cm_loop | stability.cm_pm_deg | at least 45 deg | 62.5 deg | ss_cold | 73.9 deg |
| startup | startup.settle_us | at most 10 us | 2.97 us | tt | 2.97 us |
| testmode_open (project) | testmode_open.gain_err_db | at most 1 dB | 0.63 dB | ss_hot | 0.28 dB |
| testmode_floating (project) | testmode_floating.gain_err_db | at most 1 dB | 0.52 dB | ss_cold | 0.27 dB |
| load_overdrive (project) | dc.load_overdrive_v | at least 0.2 V | 0.240 V | ss_cold | 0.525 V |
| output_cm (project) | dc.ocm_err_mv | at most 25 mV | 4.9 mV | ss_cold | 0.75 mV |
| output_cm_mismatch (project) | dc.ocm_err_mv | at most 25 mV | 19.9 mV | tt, 10 samples | |
| model_agreement, iip3, sfdr | model.* | | not built | | |
| logic_bench, logic_reset, flow_* | logic.*, flow.* | | not built | | |

## Commands

| Command | What it does |
| --- | --- |
| `make typical` | installs the Python packages, then runs every bench of the whole circuit at typical and prints its figures (`signoff sim`, schematic) |
| `make test` | the Python tests, then `make layout`, the two stage configurations and `signoff run signoff/frontamp.toml` whole, then prints `signoff/pending` |
| `make crossings` | the shortest benches at the crossings of the corners' ranges, outside CI (results in doc/crossings.rst) |
| `make gmid`, `make plots` | the gm/ID tables and their plot, and the datasheet's curves from the last whole run |
| `make layout`, `make layout-plots` | draws both gain stages into `build/gds/` with gdstk, and plots them into `doc/figures/` |
| `make stages` | `make layout`, then `signoff run` on `signoff/vg_stage1.toml` and `signoff/vg_stage2.toml`: DRC, LVS, extraction and each stage's own row at three corners |

`make test` is the test command, and `.ci/run` calls it.

## Tools

The project needs `signoff`, the machine's sign-off command, which runs the benches at every corner and mismatch sample, holds each figure to its row and plants the faults. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

It also needs ngspice, the SKY130 kit under `$PDK_ROOT`, make, and Python 3.11 with numpy, pytest, matplotlib and gdstk (`requirements.txt`).

## Layout of the repository

| Folder | Contents |
| --- | --- |
| `cells/` | `vg_stage1`, `vg_stage2`, `vg_ail`, `vg_bias`, `vg_testmode` and the top `vg_frontamp` |
| `benches/` | plain ngspice decks, one a bench |
| `layout/` | the gdstk script that draws `vg_stage1` and `vg_stage2`, and the plot of each |
| `vitrogain/` | gm/ID table builder, detector readout, noise, spectrum and two-port measurements, datasheet plots |
| `signoff/` | the configurations of the amplifier and of each drawn stage, the locked limits and the pending list |
| `tests/` | tests of the Python code, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | datasheet, sizing, design review and design failures |
| `crossings/` | the crossing corners for `make crossings` |
