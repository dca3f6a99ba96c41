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
ref_in --+-- rppd DC return                 |                    detector B --+       ^ clk
         +----------------------------------|-------------------------+              |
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

RESULTS_TABLE

## Sign-off

The project needs the `signoff` command, which is installed on the machines that run it and
is not part of this repository. `signoff run signoff/silgam.toml` runs every bench at the
locked corners and holds each figure to the specification; its last line is the verdict, and
only `SIGNOFF PASS` is signed off. Rows that are not met yet, and parts that are not built
yet, are listed with their reasons in `signoff/pending`, which CI prints.

## Use

| Command | What it does |
|---|---|
| `make trim` | The closed-loop trim at the typical corner, printing the chosen code, the gain and the power |
| `make test` | The unit tests, then the whole sign-off run on each configuration in `signoff/` |

Both build what they need (the Icarus image of the trim logic under `build/rtl`). The tools
used are ngspice 45 with its Icarus co-simulation library, Icarus Verilog, Python 3 with
numpy, scikit-rf and pytest, and the IHP SG13G2 kit under `$PDK_ROOT`. `.ci/run` installs
the Python packages and runs `make test` in a clean clone.

The datasheet is `doc/datasheet.rst`, the review of the plan is `doc/design_review.rst` and
the design failures met so far are in `doc/failures.rst`.
