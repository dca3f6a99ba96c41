# Silgam

Silgam is a trimmed 60 GHz gain block for the receive and transmit chain of a 57 to 64 GHz
radio, on IHP SG13G2 npn13G2 HBTs. Three common-emitter Gmax cores amplify the signal. A
capacitive tap at the output and a matched pair of detectors compare the output with a
reference port, and a StrongARM comparator and a successive-approximation search in
SystemVerilog set stage 1's bias code until the gain is 14 dB. Stages 2 and 3 run on fixed
currents whose shares track temperature and the resistor corner. The code then stays on pins.

Everything here is transistor level and signed off by simulation in ngspice. Stages 1 and 2
are drawn from the kit's PCells on ground meshes, pass DRC and LVS, and every bench simulates
their capacitance extraction with each core's emitter return (inductance and resistance
computed from the drawn mesh) beside it. Stage 3 and the bias DAC are simulated from their
schematics until they are drawn, stage 3 with the emitter return of its planned mesh. The
inductors, the detector pair, the comparator and the chip's passives are not drawn.

## Block diagram

```
rf_in --[match]--[stage1_core]--[match]--[stage2_core]--[match]--[stage3_core]--[match]--+--- rf_out
                      |                       |                       |                  |
                    bias1                   bias2                   bias3         tap (two cmim)
                      |                       |                       |                  |
     iref ------------[bias_dac: out1 coded, out2 and out3 fixed] <-- code[4:0]   detector A --+
                                                 ^                                             +--[comparator]--> high
ref_in --[50 ohm rppd, pad tuned]----------------|--------------------------->    detector B --+       ^ clk
                                                 |        zero -> detector_pair                        |
                                   [silgam_trim: clk rst_n start high -> code[4:0] zero done]
```

| Block | File | Ports |
|---|---|---|
| Stage 1 Gmax core, drawn by `layout/stage1_core.py` | `cells/stage1_core.sp` | `b c bias vss` |
| Stage 2 Gmax core, drawn by `layout/stage2_core.py` | `cells/stage2_core.sp` | `b c bias vss` |
| Stage 3 Gmax core (output stage), not drawn yet | `cells/stage3_core.sp` | `b c bias vss` |
| Emitter return of each core, written by `tools/emitter_return.py` from `layout/emitter_mesh.py` | `top/emitter_return.sp` | `e vss` |
| Lumped inductor, Q = 12 at 60 GHz | `cells/ind_q12.sp` | `a b` |
| Bias current DAC, not drawn yet | `cells/bias_dac.sp`, written by `cells/make_bias_dac.py` | `iref code4 code3 code2 code1 code0 out1 out2 out3 vdd vss` |
| Detector pair with auto-zero | `cells/detector_pair.sp` | `a_in b_in a_out b_out zero vdd vss` |
| StrongARM comparator | `cells/comparator.sp` | `inp inn clk high vdd vss` |
| Gain chain with matching | `top/rf_chain.sp` | `rf_in rf_out bias1 bias2 bias3 vdd vss` |
| Chip | `top/silgam.sp` | `rf_in rf_out ref_in iref clk code4 code3 code2 code1 code0 zero high vdd vss` |
| Trim search | `rtl/silgam_trim.sv` | `clk rst_n start high code[4:0] zero done` |
| Real-number model of the chip | `model/silgam_model.sv` | `clk code[4:0] temp_c freq_ghz rf_in_dbm ref_in_dbm s21_db balance_db high` |
| Self-checking testbench and reset test of the logic | `tb/silgam_trim_tb.sv`, `tb/silgam_trim_reset_tb.sv` | |
| Stock OpenROAD flow of the logic | `flow/run_flow.sh`, `flow/config.mk`, `flow/constraint.sdc` | |
| Gain of each stage against its bias current over the operating range, and the law's figures | `tools/gain_table.py` | |

## Results

Every figure below is from the clean-clone run of `.ci/run` at commit 000eaa2, and the
datasheet (`doc/datasheet.rst`) gives the same table with the operating range, the model,
the trim logic and the curves. Stages 1 and 2 are simulated from their capacitance
extraction with their emitter returns, and stage 3, the DAC and every other block from their
schematics (tt: 1.2 V, 27 C; slow_cold: 1.08 V, -20 C; fast_hot: 1.32 V, 85 C). Where a row
asks for mismatch, the figure is the range of the samples or the mean plus or minus 3 sigma,
as the row states. The rows marked *own* are the project's own rows in `signoff/silgam.toml`,
and *stretch* rows gate nothing. Sign-off's own table calls every netlist of this
configuration "schematic", but each run's `cells.spice` holds the extracted stages 1 and 2.

| Row | Condition | Limit | tt | slow_cold | fast_hot | Bench, view | Status |
|---|---|---|---|---|---|---|---|
| function_typical |  | 12.5 to 15.5 dB | 14.05 |  |  | trim, extracted | met |
| function |  | 12.5 to 15.5 dB | 14.05 | 14.12 | 13.82 | trim, extracted | met |
| s21_trimmed | 5 samples | 12.5 to 15.5 dB | 13.20 to 13.46 | 13.66 to 14.11 | 12.90 to 13.15 | trim, extracted | met |
| search_cycles | 5 samples | at most 16 cycles | 11 | 11 | 11 | trim, extracted | met |
| stability_k |  | at least 1 | 13.00 | 11.96 | 14.29 | sweep, extracted | met |
| stability_mu |  | at least 1 | 1.015 | 1.015 | 1.015 | sweep, extracted | met |
| s11 |  | at most -7 dB | -10.87 | -13.65 | -9.19 | trim, extracted | met |
| dac_range |  | at least 6 dB | 8.18 | 8.52 | 7.57 | sweep, extracted | met |
| dac_step |  | at most 0.5 dB | 0.332 | 0.363 | 0.294 | sweep, extracted | met |
| dac_monotonic |  | at least 0 dB | 0.187 | 0.174 | 0.189 | sweep, extracted | met |
| power |  | at most 32 mW | 22.49 |  |  | trim, extracted | met |
| vce_peak | vdd 1.32 | at most 1.55 V | 1.357 | 1.368 | 1.335 | trim, extracted | met |
| model_agreement |  | at most 1 dB | 0.061 | 0.090 | 0.128 | model, model and extracted | met |
| stage1_stability |  | at least 1 | 1.022 | 1.026 | 1.019 | stages, extracted | met |
| stage2_stability |  | at least 1 | 1.056 | 1.064 | 1.048 | stages, extracted | met |
| startup |  | at most 2 % | 0.0003 | 0.0021 | 0.0003 | startup, extracted | met |
| stage1_gmax (stretch) |  | at most 3 dB | 14.41 | 13.60 | 15.39 | stages, extracted | stretch, missed |
| stage2_gmax (stretch) |  | at most 3 dB | 13.59 | 12.78 | 14.59 | stages, extracted | stretch, missed |
| noise_figure (stretch) |  | at most 7 dB | 8.56 | 7.97 | 9.47 | noise, extracted | stretch, missed |
| logic_bench |  | at most 0 failures | 0.000 |  |  | logic, model and RTL | met |
| logic_reset |  | at most 0 outputs | 0.000 |  |  | logic, model and RTL | met |
| flow_setup |  | at least 0 ns | 0.453 |  |  | flow, routed logic | met |
| flow_hold |  | at least 0 ns | 0.122 |  |  | flow, routed logic | met |
| flow_route |  | at most 0 violations | 0.000 |  |  | flow, routed logic | met |
| function_cold_fast (own) | temp -20 | 12.5 to 15.5 dB |  |  | 13.49 | trim, extracted | met |
| vce_peak_cold_fast (own) | temp -20 | at most 1.55 V |  |  | 1.424 | trim, extracted | met |
| function_hot_slow (own) | temp 85; 5 samples | 12.5 to 15.5 dB |  | 13.95 to 14.36 |  | trim, extracted | met |
| stability_k_cold_fast (own) | temp -20 | at least 1 |  |  | 9.71 | sweep, extracted | met |
| stability_mu_cold_fast (own) | temp -20 | at least 1 |  |  | 1.015 | sweep, extracted | met |
| dac_range_hot_slow (own) | temp 85 | at least 6 dB |  | 6.19 |  | sweep, extracted | met |
| dac_step_cold_high (own) | vdd 1.32 | at most 0.5 dB |  | 0.374 |  | sweep, extracted | met |
| stage1_stability_cold_fast (own) | temp -20 | at least 1 |  |  | 1.016 | stages, extracted | met |
| stage2_stability_cold_fast (own) | temp -20 | at least 1 |  |  | 1.036 | stages, extracted | met |
| s21_trimmed_cold_fast (own) | temp -20 | 12.5 to 15.5 dB |  |  | 11.95 | trim, extracted | missed, pending |
| s11_cold_fast (own) | temp -20 | at most -7 dB |  |  | -8.28 | trim, extracted | met |
| stage3_stability_cold_fast (own) | temp -20 | at least 1 |  |  | 1.003 | stages, extracted | met |
| drift_held_code_high (own) | vdd 1.32 | at most 1 dB | 0.520 |  |  | drift, extracted | met |
| stage3_stability (own) |  | at least 1 | 1.005 | 1.006 | 1.004 | stages, extracted | met |
| drift_held_code (own) |  | at most 1 dB | 0.386 | 0.103 | 0.351 | drift, extracted | met |
| code0_gain (own) | 10 samples, mean plus 3 sigma | at most 13 dB | 11.75 | 10.50 | 12.46 | ends, extracted | met |
| code31_gain (own) | 10 samples, mean less 3 sigma | at least 15 dB | 17.61 | 16.95 | 17.45 | ends, extracted | met |
| code0_gain_hot_high (own) | temp 85; vdd 1.32; 10 samples, mean plus 3 sigma | at most 13 dB | 12.43 |  |  | ends, extracted | met |
| code31_gain_hot_slow (own) | temp 85; 10 samples, mean less 3 sigma | at least 15 dB |  | 15.63 |  | ends, extracted | met |
| code16_gain_cold_fast (own) | temp -20 | at most 17 dB |  |  | 15.25 | ends, extracted | met |
| offset (own) | 10 samples, mean -/+ 3 sigma | -0.2 to 0.2 dB | -0.259 / 0.250 | -0.229 / 0.265 | -0.323 / 0.240 | offset, schematic | missed, pending |
| hold_drift (own) | 10 samples, mean plus 3 sigma | at most 0.05 dB | 0.0065 | 0.0053 | 0.0070 | offset, schematic | met |
| settle_cold_fast (own) | temp -20 | at most 0.1 dB |  |  | 0.010 | trim, extracted | met |
| settle (own) |  | at most 0.1 dB | 0.0034 | 0.0064 | 0.0087 | trim, extracted | met |
| tester_sensitivity (own) |  | at most 0.4 dB | 0.239 | 0.253 | 0.336 | tester, extracted | met |
| tester_load (own), from the run at c84cf1e |  | at most 0.1 dB | 0.090 | 0.088 | 0.092 | tester, extracted | met |
| balance_gain (own) |  | 13.66 to 14.34 dB | 14.03 | 14.30 | 13.72 | model, model and extracted | met |
| balance_spread (own) | 30 samples, sigma | at most 0.083 dB | 0.042 | 0.042 | 0.042 | balance, schematic | met |

The drawn stages have their own configurations of kind analog, each with one locked row on
the cell alone, simulated from its extraction in the same run, and both pass DRC, LVS and
their rows (SIGNOFF PASS). The DAC's configuration runs its row on the schematic and stands
open until the DAC is drawn, and stage 3 has no configuration until it is drawn.

| Cell | Area | Wiring | Row | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|---|
| stage1_core | 12,352 um2 | 136 fF | stage1_stability (stage alone, mu, codes 0 and 31) | 1.022 | 1.026 | 1.019 |
| stage2_core | 1,719 um2 | 35 fF | stage2_stability (stage alone, mu, codes 0 and 31) | 1.056 | 1.064 | 1.048 |
| bias_dac | not drawn | | dac_monotonic (least step of out1, uA), on the schematic, open | 2.51 | 2.47 | 2.52 |

The trimmed code is 10 at tt, 14 at slow_cold and 8 at fast_hot, with S21 of 13.49, 13.87 and
13.19 dB and a DC power of 22.5, 17.5 and 28.6 mW. Each of the 27 trim runs took 95 to
159 CPU-seconds (the bench prints its own ngspice CPU time), against a budget of 3 minutes.
The routed trim logic has 103 cells on 1600 um2. All four planted faults (a missing mirror
via, a DAC bit weight, the tap's bottom capacitor and a late bit clear in the logic) are
caught by their rows. The table of each stage's gain against its current, the model-level
trim yield, the operating range and the curves are in the datasheet.

`.ci/run` in a clean clone at commit c84cf1e, with an empty HOME, ended with SIGNOFF OPEN
for silgam and bias_dac (every failure on the pending list) and SIGNOFF PASS for the two
drawn stages, in 13.8 minutes on 8 cores, and its user time, which holds every
`signoff run`, was 101.2 CPU-minutes (plus 1.4 of system time) against a budget of 120.

## Sign-off

The project needs the `signoff` command, which is installed on the machines that run it and
is not part of this repository. `signoff run signoff/silgam.toml` runs every bench at the
locked corners and holds each figure to the specification; its last line is the verdict, and
only `SIGNOFF PASS` is signed off. Rows that are not met yet, and parts that are not built
yet, are listed with their reasons in `signoff/pending`, which CI prints.

## Use

| Command | What it does |
|---|---|
| `make setup` | Installs the Python packages that the benches and tests import (numpy, scikit-rf, pytest, matplotlib, klayout) |
| `make layout` | Draws stages 1 and 2 into `build/gds/CELL.gds`, each with its own KLayout script under `layout/` (run by `$PYTHON_EXE` where it is set) |
| `make rules` | Prints the latch-up tie distance (LU.b) and the space beside wide metal lines measured on the drawn cells by `layout/measure_rules.py` |
| `make trim` | The closed-loop trim at the typical corner, printing the chosen code, the gain and the power |
| `make test` | The set-up, the unit tests, the layout and the rule measurements, then the whole sign-off run on each configuration in `signoff/` |
| `make plots` | Remakes the datasheet's curves from the sweep, noise and noise curve benches (through `doc/curves.toml`) and the PNG pictures of the two drawn cells |
| `make gain-table` | Each stage alone against its bias current and the DAC's lines at every point of the operating range, and the chain's figures for the DAC's law, written to `doc/gain_table.md` (outside CI) |
| `make crossings` | The stage, sweep, end-code, drift and trim benches at every point of the operating range, from `crossings/silgam_crossings.toml`, which `crossings/make_crossings.py` writes (outside CI) |
| `make model-yield` | 1000 model-level trims at each corner with seeded offset, tap and mirror draws, written to `doc/model_yield.txt` (outside CI) |
| `make model-curves` | The model's gain against frequency and temperature, and the model against the transistors, as `doc/model_gain.png` and `doc/model_agreement.png` (outside CI) |

`make test` and `make trim` build what they need (the Icarus image of the trim logic under
`build/rtl` and the drawn cells under `build/gds`), and both run `make setup` first, so on a
new machine either command does the whole set-up. The tools used are ngspice 45 with its Icarus co-simulation library,
Icarus Verilog, Verilator 5, Yosys with its built-in slang front end, OpenROAD with the
OpenROAD flow scripts (`$FLOW_HOME`, which `.ci/run` sets to `/opt/orfs/flow` where it is
unset), KLayout, Magic,
Python 3 and the IHP SG13G2 kit under `$PDK_ROOT`. `.ci/run` installs the
system packages, runs `make setup` and `make test` in a clean clone, and prints
`signoff/pending`.

The datasheet is `doc/datasheet.rst`, the review of the plan is `doc/design_review.rst` and
the design failures met so far are in `doc/failures.rst`.
