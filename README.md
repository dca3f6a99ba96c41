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

Every figure below is from the clean-clone run of `.ci/run` at commit a84122e, and the
datasheet (`doc/datasheet.rst`) gives the same table with the crossings, the model, the
trim logic and the curves. Both gain stages and the bias DAC are simulated from their
capacitance extraction and every other block from its schematic (tt: 1.2 V, 27 C;
slow_cold: 1.08 V, -20 C; fast_hot: 1.32 V, 85 C). Where a row asks for mismatch, the figure
is the range of the samples or the mean plus or minus 3 sigma, as the row states. The rows
marked *own* are the project's own rows in `signoff/silgam.toml`, and *stretch* rows gate
nothing. Sign-off's own table calls every netlist of this configuration "schematic", but each
run's `cells.spice` holds the extracted stages and DAC.

| Row | Condition | Limit | tt | slow_cold | fast_hot | Bench, view | Status |
|---|---|---|---|---|---|---|---|
| function_typical |  | 12.5 to 15.5 dB | 14.02 |  |  | trim, extracted | met |
| function |  | 12.5 to 15.5 dB | 14.02 | 14.21 | 13.60 | trim, extracted | met |
| s21_trimmed | 5 samples | 12.5 to 15.5 dB | 13.95 to 14.14 | 14.07 to 14.34 | 13.47 to 13.76 | trim, extracted | met |
| search_cycles | 5 samples | at most 16 cycles | 11 | 11 | 11 | trim, extracted | met |
| stability_k |  | at least 1 | 3.75 | 3.52 | 3.85 | sweep, extracted | met |
| stability_mu |  | at least 1 | 1.022 | 1.022 | 1.022 | sweep, extracted | met |
| s11 |  | at most -7 dB | -14.61 | -10.96 | -15.60 | trim, extracted | met |
| dac_range |  | at least 6 dB | 6.42 | 6.27 | 6.79 | sweep, extracted | met |
| dac_step |  | at most 0.5 dB | 0.484 | 0.488 | 0.494 | sweep, extracted | met |
| dac_monotonic |  | at least 0 dB | 0.064 | 0.063 | 0.064 | sweep, extracted | met |
| power |  | at most 32 mW | 20.31 |  |  | trim, extracted | met |
| vce_peak | vdd 1.32 | at most 1.55 V | 1.387 | 1.384 | 1.386 | trim, extracted | met |
| model_agreement |  | at most 1 dB | 0.068 | 0.088 | 0.079 | model, model and extracted | met |
| stage1_stability |  | at least 1 | 1.022 | 1.026 | 1.020 | stages, extracted | met |
| stage2_stability |  | at least 1 | 1.056 | 1.064 | 1.048 | stages, extracted | met |
| startup |  | at most 2 % | 0.060 | 0.064 | 0.121 | startup, extracted | met |
| stage1_gmax (stretch) |  | at most 3 dB | 13.99 | 12.85 | 15.28 | stages, extracted | missed, pending |
| stage2_gmax (stretch) |  | at most 3 dB | 13.51 | 12.57 | 14.62 | stages, extracted | missed, pending |
| noise_figure (stretch) |  | at most 7 dB | 6.60 | 6.18 | 7.27 | noise, extracted | missed, pending |
| logic_bench | Icarus and Verilator, no transistor corner | at most 0 failures | 0 |  |  | logic, model and RTL | met |
| logic_reset | Icarus and Verilator, no transistor corner | at most 0 outputs | 0 |  |  | logic, model and RTL | met |
| flow_setup | slow and fast Liberty, 5 % derate | at least 0 ns | 0.453 |  |  | flow, routed logic | met |
| flow_hold | slow and fast Liberty, 5 % derate | at least 0 ns | 0.122 |  |  | flow, routed logic | met |
| flow_route | slow and fast Liberty, 5 % derate | at most 0 violations | 0 |  |  | flow, routed logic | met |
| function_cold_fast (own) | temp -20 | 12.5 to 15.5 dB |  |  | 13.47 | trim, extracted | met |
| vce_peak_cold_fast (own) | temp -20 | at most 1.55 V |  |  | 1.460 | trim, extracted | met |
| function_hot_slow (own) | temp 85; 5 samples | 12.5 to 15.5 dB |  | 12.21 to 12.30 |  | trim, extracted | missed, pending |
| stability_k_cold_fast (own) | temp -20 | at least 1 |  |  | 2.96 | sweep, extracted | met |
| stability_mu_cold_fast (own) | temp -20 | at least 1 |  |  | 1.022 | sweep, extracted | met |
| dac_range_cold_high (own) | vdd 1.32 | at least 6 dB |  | 5.71 |  | sweep, extracted | missed, pending |
| dac_step_hot_low (own) | vdd 1.08 | at most 0.5 dB |  |  | 0.508 | sweep, extracted | missed, pending |
| stage1_stability_cold_fast (own) | temp -20 | at least 1 |  |  | 1.016 | stages, extracted | met |
| stage2_stability_cold_fast (own) | temp -20 | at least 1 |  |  | 1.036 | stages, extracted | met |
| code0_gain (own) | 10 samples, mean plus 3 sigma | at most 13 dB | 10.21 | 8.87 | 11.01 | ends, extracted | met |
| code31_gain (own) | 10 samples, mean less 3 sigma | at least 15 dB | 15.68 | 14.23 | 16.76 | ends, extracted | missed, pending |
| code31_gain_hot_slow (own) | temp 85; 10 samples, mean less 3 sigma | at least 15 dB |  | 12.12 |  | ends, extracted | missed, pending |
| code16_gain_cold_fast (own) | temp -20 | at most 17 dB |  |  | 17.17 | ends, extracted | missed, pending |
| offset (own) | 10 samples, mean -/+ 3 sigma | -0.2 to 0.2 dB | -0.256 / 0.262 | -0.214 / 0.280 | -0.320 / 0.244 | offset, schematic | missed, pending |
| hold_drift (own) | 10 samples, mean plus 3 sigma | at most 0.05 dB | 0.006 | 0.005 | 0.007 | offset, schematic | met |
| settle_cold_fast (own) | temp -20 | at most 0.1 dB |  |  | 0.244 | trim, extracted | missed, pending |
| settle (own) |  | at most 0.1 dB | 0.022 | 0.054 | 0.064 | trim, extracted | met |
| tester_sensitivity (own) |  | at most 0.4 dB | 0.323 | 0.367 | 0.281 | tester, extracted | met |
| balance_gain (own) |  | 13.66 to 14.34 dB | 14.02 | 14.30 | 13.71 | model, model and extracted | met |
| balance_spread (own) | 30 samples, sigma | at most 0.083 dB | 0.054 | 0.055 | 0.054 | balance, schematic | met |

The drawn cells have their own configurations of kind analog, each with one locked row on
the cell alone, simulated from its extraction in the same run. All three pass DRC, LVS and
their rows (SIGNOFF PASS).

| Cell | Area | Wiring | Row | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|---|
| stage1_core | 20,602 um2 | 237 fF | stage1_stability (stage alone, mu, codes 0 and 31) | 1.022 | 1.026 | 1.020 |
| stage2_core | 1,302 um2 | 31 fF | stage2_stability (stage alone, mu, codes 0 and 31) | 1.056 | 1.064 | 1.048 |
| bias_dac | 157,809 um2 | 8.7 pF | dac_monotonic (least step of either output, uA) | 7.10 | 6.28 | 7.54 |

The trimmed code is 15 at tt, 29 at slow_cold and 9 at fast_hot, and each of the 27 trim
runs took 126 to 164 CPU-seconds (the bench prints its own ngspice CPU time), against a
budget of 3 minutes. The routed trim logic has 103 cells on 1600 um2. All four planted faults
(a missing mirror via, a DAC bit weight, the tap's bottom capacitor and a late bit clear in
the logic) are caught by their rows. The model-level trim yield, the crossings of process,
supply, temperature and passives, and the curves are in the datasheet.

`.ci/run` in a clean clone, with an empty HOME, ended with SIGNOFF OPEN for silgam (every
failure on the pending list) and SIGNOFF PASS for the three drawn cells, in 16.0 minutes on
8 cores, and its user time, which holds every `signoff run`, was 110.8 CPU-minutes (plus
1.3 of system time) against a budget of 120.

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
