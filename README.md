# vitrogain_frontamp

A wideband, linear receive front amplifier for a copper and optical network-link chip, as a hard analog IP on SKY130. It gives about 16 dB of differential pin gain, flat from 10 MHz to past 800 MHz, with a resistive 100 ohm differential input match and no inductor. A test mode lets a production tester check the gain at 10 MHz with one tone and a DC voltmeter, paced by a small controller in the core domain. It replaces a narrowband, inductively matched input stage.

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
 clk, rst_n, test_req, read_out ─► vg_testctl ─► test_en, det_sel, ready   (core domain)
```

The first stage is an NMOS pair with resistive shunt feedback, whose feedback resistor sets the input resistance. The second stage is AC-coupled, source degenerated, and loaded by PMOS active inductors: a diode-connected PMOS whose gate is reached through a series resistor, with a MIM capacitor from gate to supply. A half-size replica of one second-stage half, closed by an OTA onto the bleed gates, holds the output common mode at VDD/3, and the midpoint of the second stage's output resistor returns to the replica node so that the loop corrects the stage too. The first stage's tail copies a unit diode drawn beside it on the same source strap, and a small RC snubber on the tail node damps the pair's common-mode follower action. The stage currents follow a reference that rises with temperature and falls with the poly corner. The first stage's tail has a branch of its own that rises faster with temperature and follows the resistor corner more closely, which holds the noise figure at 85 C with low resistors, where the first stage's gain is lowest. Every block is hand-written SPICE in `cells/`, one block a file, and both gain stages are drawn by `layout/vg_stages.py` (see [doc/layout.rst](doc/layout.rst)). The test-mode controller is SystemVerilog in `rtl/` ([doc/logic.rst](doc/logic.rst)), and a behavioural model in `model/` ([doc/model.rst](doc/model.rst)) judges the stretch rows. The datasheet is [doc/datasheet.rst](doc/datasheet.rst).

## Results

Worst figure over the four corners of the specification (tt; ss at 1.71 V and 85 C; ss at 1.71 V and -40 C; ff at 1.89 V and -40 C, with the resistor and capacitor corners) and, where the row says so, over ten fixed-seed mismatch samples at tt. The transistor figures come from the extracted layout of both gain stages (capacitance only), simulated with `vg_bias` and `vg_testmode` from their schematics, which signoff reports as "on the schematic" because those two blocks are not drawn. The `model.*` figures come from the behavioural model, fitted at each corner to the same extracted stages. `logic.*` and `flow.*` come from the controller's RTL in Icarus and from the stock OpenROAD flow, which times its own slow and fast corners with a 5% derate. Rows below `flow_violations` are the project's own.

Run: `make test` (the test command of `.ci/run`, ending in `signoff run signoff/frontamp.toml` and `make crossings-noise`) on a fresh clone of commit 67096e5 on 2026-12-25, with an empty HOME, verdict SIGNOFF PASS, with the three planted faults of this configuration caught. The whole `.ci/run` took 50.2 minutes of wall time on eight cores and 315 CPU minutes, with nothing else running, over the 30 minutes that CI aims at. The four test-mode sequence runs started last and took about 16 minutes each, which set the end of the run. `signoff run signoff/vg_stage1.toml` (with its layout fault caught) and `signoff/vg_stage2.toml` end SIGNOFF PASS in the same run. The datasheet's electrical table (`doc/electrical.rst`) and curves are drawn from this run by `make plots`. At tt the gain is 16.3 dB, S11 -26.0 dB, the noise figure 5.45 dB and the model's IIP3 -3.33 dBm. The same `.ci/run` on a fresh clone of commit 1caddb8 on 2026-12-26, with both stages' contact implant redrawn and an empty HOME, ended SIGNOFF PASS for all three configurations with every planted fault caught, and the electrical table that it drew is the same as `doc/electrical.rst`; it took 38.3 minutes of wall time on eight cores and 241 CPU minutes, with nothing else running, still over the 30 minutes that CI aims at.

| Row | Figure | Limit | Worst | At |
| --- | --- | --- | --- | --- |
| gain | ac.gain_100m_db | at least 12 dB | 16.05 dB | ff_cold |
| flatness | ac.flat_dev_db | at most 3 dB | 1.764 dB | ss_cold |
| peaking | ac.peaking_db | at most 1.5 dB | 0.02728 dB | ss_cold |
| s11 | ac.s11_max_db | at most -10 dB | -16.9 dB | ss_hot |
| noise_figure | noise.nf_400m_db | at most 6.5 dB | 6.07 dB | ss_hot |
| hd3 | hd3.hd3_dbc | at most -40 dBc | -53.48 dBc | ff_cold |
| testmode | testmode.gain_err_db (noiseless transient) | at most 1 dB | 0.4122 dB | ss_cold |
| power | power.power_mw | at most 32 mW | 31.09 mW | tt |
| iip3 | model.iip3_dbm | at least -5 dBm (stretch) | -4.84 dBm | ss_hot |
| sfdr | model.sfdr_db | at least 50 dB (stretch) | 48.67 dB | ss_hot |
| function_tt | function.gain_db | at least 12 dB | 16.22 dB | tt |
| function | function.gain_db | at least 12 dB | 15.98 dB | ff_cold |
| gain_mismatch | ac.gain_100m_db | at least 12 dB | 15.86 dB | tt sample 10 |
| s11_mismatch | ac.s11_max_db | at most -10 dB | -24.01 dB | tt sample 10 |
| testmode_mismatch | testmode.gain_err_db (noiseless transient) | at most 1 dB | 0.3169 dB | tt sample 1 |
| stability | stability.mu_min | at least 1 | 1.049 | ss_cold |
| cm_loop | stability.cm_pm_deg | at least 45 deg | 87.1 deg | ff_cold |
| startup | startup.settle_us | at most 10 us | 2.929 us | ss_cold |
| model_agreement | model.gain_err_db | at most 0.5 dB | 0.003468 dB | ss_hot |
| logic_bench | logic.failures | at most 0 | 0 | tt |
| logic_reset | logic.unknown_outputs | at most 0 | 0 | tt |
| flow_setup | flow.setup_slack_ns | at least 0 ns | 12.64 ns | tt |
| flow_hold | flow.hold_slack_ns | at least 0 ns | 0.3078 ns | tt |
| flow_violations | flow.violations | at most 0 | 0 | tt |
| testmode_open | testmode_open.gain_err_db (noiseless transient) | at most 1 dB | 0.5405 dB | ss_hot |
| testmode_floating | testmode_floating.gain_err_db (noiseless transient) | at most 1 dB | 0.5911 dB | ss_hot |
| testmode_sequence | testmode_sequence.gain_err_db (noiseless transient) | at most 1 dB | 0.2028 dB | ss_hot |
| stability_wide | stability.mu_min_wide | at least 1 | 1.004 | ss_cold |
| supply_rejection | psrr.psr_dm_max_db | at most -30 dB (stretch) | -36.42 dB | ss_cold |
| load_overdrive | hd3.load_overdrive_v | at least 0.2 V | 0.2085 V | ss_cold |
| output_cm | dc.ocm_err_mv | at most 25 mV | 6.367 mV | ss_cold |
| output_cm_mismatch | dc.ocm_err_mv | at most 25 mV | 11.83 mV | tt sample 8 |
| iip3_transistor | hd3.iip3_est_dbm | at least -5 dBm | -4.223 dBm | ss_cold |
| model_gain | model.gain_db | at least 12 dB | 16.05 dB | ff_cold |
| gain_ceiling | ac.gain_100m_db | at most 18.5 dB | 17.55 dB | ss_cold |
| s11_target | ac.s11_max_db | at most -15 dB | -16.9 dB | ss_hot |
| power_target | power.power_mw | at most 31.5 mW | 31.09 mW | tt |
| compression | compression.p1db_dbm | at least -15 dBm (stretch) | -15.55 dBm | ss_hot |

The stretch rows `sfdr` and `compression` gate nothing. The model's SFDR over 1 GHz misses 50 dB at ss_hot (48.7 dB), and the input P1dB misses -15 dBm at ss_hot (-15.5 dBm) and ss_cold (-15.2 dBm). The noise figure is referred to a 290 K source. On the same extraction it is at most 6.43 dB at every crossing of tt, ss and ff with 1.71 and 1.89 V, -40 and 85 C and the three resistor and capacitor corners (`make crossings-noise` holds the six named crossings in CI, and `doc/crossings.rst` gives the sweep).

The stages are signed off on a capacitance-only extraction. Extracted with resistance too (`make extracted-rc`, run of 2026-12-26 in `doc/layout.rst`), the noise figure reads 0.45 to 0.48 dB higher at every lock corner, so it misses the specification's 6.5 dB at ss_hot (6.55 dB) and, among the crossings, at ss_hot_rlow (6.99 dB), ff_hot_rlow (6.93 dB) and ff_hot_low (6.52 dB). The power reads 4.3 to 5.2% lower and S11 up to 3.7 dB apart, while gain and output CM agree within 0.3 dB and 5 mV. `signoff/pending` lists those misses and the margin targets not yet met (NF 5.0 dB at tt and 5.5 dB at every corner, model IIP3 -3.0 dBm, SFDR 50 dB), each with the attempts recorded in `doc/failures.rst`. The S11 and power targets are met and held by their rows `s11_target` and `power_target`. The stages' own rows and the resistance-extracted figures are in `doc/layout.rst`.

## Commands

| Command | What it does |
| --- | --- |
| `make typical` | installs the Python packages, draws the gain stages, builds the co-simulated controller, then runs every bench at typical in parallel on all cores and prints every figure with its row and limit (`signoff sim`, extracted stages) |
| `make test` | the Python tests, then `make layout`, the two stage configurations and `signoff run signoff/frontamp.toml` whole, then prints `signoff/pending`, runs `make crossings-noise` and draws the datasheet's curves and table from the sign-off run into `build/figures/` |
| `make plots` | the datasheet's curves and electrical table from the last whole run (`RUN=`, `FIGURES=` for other folders) |
| `make crossings` | ac, noise, hd3, function, dc and testmode at the crossings of the corners' ranges, outside CI (results in doc/crossings.rst) |
| `make crossings-noise` | the noise bench at every crossing, held to the row `noise_figure_crossings` of `crossings/frontamp_crossings.toml` (fails on a miss) |
| `make mismatch` | ac, dc and testmode over 100 fixed-seed mismatch samples at tt, outside CI (results in doc/mismatch.rst) |
| `make split` | each stage's own HD3 and the stage-2 pair's headroom at four places (results in doc/sizing.rst) |
| `make bias-tilt` | the stage-1 tail's and pb1's reference currents at the four corners, from `vg_bias` alone |
| `make sequence-settling` | the test-mode sequence with 30 us waits at tt and ss_cold, and the detector's settling after each change, which sets the controller's count |
| `make tone-block` | the test-mode sequence at the product's count with a 10 nF tone DC block, at tt and ss_cold |
| `make extracted-rc` | ac, noise, power, dc and hd3 on the stages extracted with resistance and with capacitance only, at the lock corners and the crossings, with each figure beside the other, the agreement checks (fails on a miss) and the margin targets |
| `make noise-breakdown` | each device's and resistor's share of the output noise at 400 MHz at tt and ss_hot, on the schematic stages with the drawn heads and straps written in, and each strap's current and the supply current it costs |
| `make detector-law` | the testmode bench at three tone levels, for the detector's square-law range |
| `make logic`, `make flow` | the controller's testbenches in Icarus, and the stock OpenROAD flow on sky130hd |
| `make gmid` | the gm/ID tables and their plot |
| `make layout`, `make layout-plots` | draws both gain stages into `build/gds/` with gdstk, and plots them into `doc/figures/` |
| `make stages` | `make layout`, then `signoff run` on `signoff/vg_stage1.toml` and `signoff/vg_stage2.toml`: DRC, LVS, extraction and each stage's own row at three corners |

`make test` is the test command, and `.ci/run` calls it.

## Tools

The project needs `signoff`, the machine's sign-off command, which runs the benches at every corner and mismatch sample, holds each figure to its row and plants the faults. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

It also needs ngspice (with its Icarus co-simulation library), Magic, Netgen and KLayout (through signoff), Icarus Verilog, Yosys, OpenROAD and OpenROAD-flow-scripts under `$FLOW_HOME`, the SKY130 kit under `$PDK_ROOT`, make, and Python 3.11 with numpy, pytest, matplotlib and gdstk (`requirements.txt`).

## Layout of the repository

| Folder | Contents |
| --- | --- |
| `cells/` | `vg_stage1`, `vg_stage2`, `vg_ail`, `vg_bias`, `vg_testmode`, `vg_core` (the four leaves with vrep and vsns as ports) and the top `vg_frontamp` |
| `benches/` | plain ngspice decks, one a bench, and the tester's procedure for the sequence transient |
| `rtl/` | the test-mode controller `vg_testctl` |
| `flow/` | the script, configuration and constraints that run the controller through the stock flow |
| `model/` | the behavioural model and its command bench |
| `layout/` | the gdstk script that draws `vg_stage1` and `vg_stage2`, and the plot of each |
| `vitrogain/` | gm/ID table builder, detector readout, sequence, noise, spectrum, compression and two-port measurements, flow report reader, datasheet plots and table |
| `signoff/` | the configurations of the amplifier and of each drawn stage, the locked limits and the pending list |
| `tests/` | tests of the Python code, the controller's testbenches in `tests/logic/`, inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | datasheet, sizing, layout, model, logic, crossings, mismatch, design review and design failures |
| `crossings/` | the crossing corners and the design-aid benches for `make crossings`, `make split` and `make bias-tilt` |
