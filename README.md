# Silgam

Silgam is a trimmed 60 GHz gain block for the receive and transmit chain of a 57 to 64 GHz
radio, on IHP SG13G2 npn13G2 HBTs. Two common-emitter Gmax cores amplify the signal. A
capacitive tap at the output and a matched pair of detectors compare the output with a
reference port, and a StrongARM comparator and a successive-approximation search in
SystemVerilog set the bias code of both stages until the gain is 14 dB. The code then stays
on pins.

Everything here is transistor level and signed off by simulation in ngspice. No block is
drawn yet, so every figure below comes from the schematic.

## Block diagram

```
rf_in --[match]--[stage1_core]--[interstage]--[stage2_core]--[match]--+---------------- rf_out
                      |                            |                  |
                    bias1                        bias2           tap (two cmim)
                      |                            |                  |
     iref ----[bias_dac: out1, out2] <-- code[4:0]               detector A --+
                                            ^                                 +--[comparator]--> high
ref_in --[50 ohm rppd, pad tuned]-----------|------------------> detector B --+       ^ clk
                                            |                                        |
                                            |       zero -> detector_pair            |
                                   [silgam_trim: clk rst_n start high -> code[4:0] zero done]
```

| Block | File | Ports |
|---|---|---|
| Stage 1 Gmax core | `cells/stage1_core.sp` | `b c bias vss` |
| Stage 2 Gmax core | `cells/stage2_core.sp` | `b c bias vss` |
| Lumped inductor, Q = 12 at 60 GHz | `cells/ind_q12.sp` | `a b` |
| Bias current DAC | `cells/bias_dac.sp`, written by `cells/make_bias_dac.py` | `iref code4 code3 code2 code1 code0 out1 out2 vdd vss` |
| Detector pair with auto-zero | `cells/detector_pair.sp` | `a_in b_in a_out b_out zero vdd vss` |
| StrongARM comparator | `cells/comparator.sp` | `inp inn clk high vdd vss` |
| Gain chain with matching | `top/rf_chain.sp` | `rf_in rf_out bias1 bias2 vdd vss` |
| Chip | `top/silgam.sp` | `rf_in rf_out ref_in iref clk code4 code3 code2 code1 code0 zero high vdd vss` |
| Trim search | `rtl/silgam_trim.sv` | `clk rst_n start high code[4:0] zero done` |

## Results

Every figure below is from the schematic with estimated wire loads, simulated by
`signoff sim signoff/silgam.toml BENCH --corner CORNER` for each bench at each of the three
corners (tt: 1.2 V, 27 C; slow_cold: 1.08 V, -20 C; fast_hot: 1.32 V, 85 C). Where a row
asks for mismatch, the figure is the worst of the samples or the mean plus or minus 3 sigma,
as the row states. The rows marked *own* are the project's own rows in `signoff/silgam.toml`.

| Row | Limit | tt | slow_cold | fast_hot | Bench | Status |
|---|---|---|---|---|---|---|
| function_typical | 12.5 to 15.5 dB | 14.05 | | | trim | met |
| function | 12.5 to 15.5 dB | 14.05 | 14.10 | 14.00 | trim | met |
| s21_trimmed, 5 samples | 12.5 to 15.5 dB | 13.99 to 14.53 | 14.05 to 14.55 | 14.00 to 14.50 | trim | met |
| search_cycles | at most 16 | 11 | 11 | 11 | trim | met |
| s11, 57 to 64 GHz | at most -7 dB | -17.7 | -11.9 | -15.2 | trim | met |
| power | at most 32 mW | 15.5 | | | trim | met |
| vce_peak, at 1.32 V | at most 1.55 V | 1.379 | 1.378 | 1.372 | trim | met |
| stability_k, 1 to 200 GHz | above 1 | 3.31 | 3.19 | 3.26 | sweep | met |
| stability_mu, 1 to 200 GHz | above 1 | 1.079 | 1.091 | 1.067 | sweep | met |
| dac_range | at least 6 dB | 5.64 | 4.80 | 6.88 | sweep | missed, pending |
| dac_step | at most 0.5 dB | 0.397 | 0.340 | 0.465 | sweep | met |
| dac_monotonic | at least 0 dB | 0.069 | 0.062 | 0.083 | sweep | met |
| stage1_stability | above 1 | 1.100 | 1.118 | 1.083 | stages | met |
| stage2_stability | above 1 | 1.079 | 1.090 | 1.066 | stages | met |
| startup, after 1 us | at most 2 % | 3.4e-5 | 7.5e-5 | 3.9e-4 | startup | met |
| stage1_gmax (stretch) | within 3 dB | 13.5 | 12.5 | 14.7 | stages | missed, pending |
| stage2_gmax (stretch) | within 3 dB | 13.1 | 12.2 | 14.2 | stages | missed, pending |
| noise_figure (stretch) | at most 7 dB | 6.24 | 6.35 | 6.33 | noise | met |
| model_agreement | within 1 dB | | | | model | not built, pending |
| logic_bench, logic_reset, flow_setup, flow_hold, flow_route | | | | | logic, flow | not built, pending |
| function_cold_fast (own, fast at -20 C) | 12.5 to 15.5 dB | | | 14.06 | trim | met |
| vce_peak_cold_fast (own, fast at -20 C) | at most 1.55 V | | | 1.465 | trim | met |
| function_hot_slow (own, slow at 85 C) | 12.5 to 15.5 dB | | 12.80 | | trim | met |
| stability_k_cold_fast (own) | above 1 | | | 2.37 | sweep | met |
| stability_mu_cold_fast (own) | above 1 | | | 1.056 | sweep | met |
| stage1_stability_cold_fast (own) | above 1 | | | 1.079 | stages | met |
| stage2_stability_cold_fast (own) | above 1 | | | 1.055 | stages | met |
| code0_gain (own, mean + 3 sigma, 10 samples) | at most 13 dB | 12.18 | 11.48 | 12.10 | ends | met |
| code31_gain (own, mean - 3 sigma, 10 samples) | at least 15 dB | 16.47 | 15.09 | 17.40 | ends | met |
| code16_gain_cold_fast (own, fast at -20 C) | at most 17 dB | | | 18.41 | ends | missed, pending |
| offset (own, 3 sigma, 10 samples) | -0.2 to 0.2 dB | -0.186 | -0.239 | -0.191 | offset | missed at slow_cold, pending |
| hold_drift (own, over 2 us, mean + 3 sigma, 10 samples) | at most 0.05 dB | 0.014 | 0.060 | 0.834 | offset | missed at slow_cold and fast_hot, pending |
| settle (own, step 16 to 8) | at most 0.1 dB | 0.149 | 0.112 | 0.210 | trim | missed, pending |

The trimmed code is 11 at tt, 19 at slow_cold and 9 at fast_hot. One trim run takes about
5 CPU-minutes on one core (293 s on average over the 23 trim runs of `signoff run`),
against a budget of 3 minutes (listed in `signoff/pending`). A whole `.ci/run` in a fresh clone took
23 minutes on 8 cores.

## Sign-off

The project needs the `signoff` command, which is installed on the machines that run it and
is not part of this repository. `signoff run signoff/silgam.toml` runs every bench at the
locked corners and holds each figure to the specification; its last line is the verdict, and
only `SIGNOFF PASS` is signed off. Rows that are not met yet, and parts that are not built
yet, are listed with their reasons in `signoff/pending`, which CI prints.

## Use

| Command | What it does |
|---|---|
| `make setup` | Installs the Python packages that the benches and tests import (numpy, scikit-rf, pytest, matplotlib) |
| `make trim` | The closed-loop trim at the typical corner, printing the chosen code, the gain and the power |
| `make test` | The set-up, the unit tests, then the whole sign-off run on each configuration in `signoff/` |
| `make crossings` | The block benches once at each crossing of process, supply, temperature and passives that the locked corners miss, from `crossings/silgam_crossings.toml` (outside CI) |

`make test` and `make trim` build what they need (the Icarus image of the trim logic under
`build/rtl`), and `make test` runs `make setup` first, so on a new machine these two commands
do the whole set-up. The tools used are ngspice 45 with its Icarus co-simulation library,
Icarus Verilog, Python 3 and the IHP SG13G2 kit under `$PDK_ROOT`. `.ci/run` installs the
system packages, runs `make setup` and `make test` in a clean clone, and prints
`signoff/pending`.

The datasheet is `doc/datasheet.rst`, the review of the plan is `doc/design_review.rst` and
the design failures met so far are in `doc/failures.rst`.
