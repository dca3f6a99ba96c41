Silgam datasheet
================

Silgam is a two-stage 60 GHz amplifier on IHP SG13G2 whose gain is trimmed on chip to
14 dB. Both stages are common-emitter npn13G2 cores, each wrapped in a feedback capacitor and
lumped base and collector inductors that bring it close to its maximum achievable gain,
Gmax. A 5-bit current DAC sets the bias of both stages. A capacitive tap at the output and a
reference port terminated in 50 ohm feed a matched pair of HBT detectors, and a StrongARM
comparator tells the successive-approximation logic whether the output is above the
reference. After the search the code stays on its pins.

Every figure in this datasheet comes from simulation, and each names the bench or target
that made it and its view. *Extracted* means that both gain stages and the bias DAC are
simulated from the capacitance extraction of their drawn layout, with every other block
(inductors, detector pair, comparator, tap, reference port) from its schematic. *Schematic*
means the schematic with estimated wire loads, and *model* means the real-number model of
``model/silgam_model.sv``.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - Supply ``vdd``
     - 1.08 to 1.32 V
   * - Temperature
     - -20 to 85 C
   * - Reference current into ``iref`` (drawn out of the pin to ground)
     - 50 uA
   * - Clock ``clk``
     - 250 MHz
   * - Test tone at ``rf_in`` and ``ref_in``
     - -20 dBm at 60 GHz, each through 50 ohm from one splitter
   * - Band of use
     - 57 to 64 GHz

The sign-off corners are tt (1.2 V, 27 C, typical devices and passives), slow_cold (1.08 V,
-20 C, slow devices, worst-case resistors, capacitors and HBTs) and fast_hot (1.32 V, 85 C,
fast devices, best-case passives and HBTs).

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - ``rf_in``
     - in
     - RF input, 50 ohm
   * - ``rf_out``
     - out
     - RF output, 50 ohm, DC blocked
   * - ``ref_in``
     - in
     - reference port for the trim, 50 ohm (rppd) with the probe pad tuned out at 60 GHz
   * - ``iref``
     - in
     - bias reference current
   * - ``clk``, ``rst_n``, ``start``
     - in
     - trim logic clock, asynchronous reset (low), search start
   * - ``code[4:0]``
     - out
     - bias code, held after the search
   * - ``zero``
     - out
     - detector zero, high from reset for 12 clock cycles
   * - ``high``
     - internal
     - comparator decision from the chip to the logic, output above the reference
   * - ``done``
     - out
     - search finished

Trim procedure
--------------

The tester runs these steps at the temperature and supply of use. The times in brackets are
those of the closed-loop ``trim`` bench, which runs the same sequence on the whole chip with
the logic in co-simulation.

#. Apply ``vdd`` and the 50 uA reference current with ``rst_n`` low and both tone outputs
   off, and wait at least 1 us for the bias to start. The ``startup`` bench holds the stage
   currents within 0.13 % of their final values at 1 us (extracted).
#. Apply the 250 MHz clock through a source of about 50 ohm and release ``rst_n`` (the bench
   releases it at 4 ns, with the first rising edge at 2 ns). The logic sets the code to 0 and
   holds ``zero`` high for 12 rising edges from the first one after the release, while the
   detector pair stores its offsets. The tone must be off.
#. Wait until ``zero`` is low (50 ns).
#. Apply the -20 dBm 60 GHz tone to ``rf_in`` and ``ref_in`` together, each through 50 ohm
   with a source reflection of at most 0.15 and at most 20 fF more probe pad than the
   20 fF that the benches use at each port (51 ns).
#. Raise ``start`` at least 1 ns after the tone and at least 1 ns before a rising edge, and
   keep it high (52 ns). The search starts at the next rising edge (54 ns), tries each bit
   MSB first for two clock cycles, and ``done`` rises on the tenth rising edge after that
   (94 ns).
#. Read ``code[4:0]`` from 1 ns after ``done`` (95 ns), or leave it on its pins. The tone can
   then be removed.

The stored zero holds for 2 us from the end of the zero to the end of the search, so
``start`` must be raised within 1.95 us of ``zero`` falling (offset bench, hold_drift 0.005 to
0.007 dB at 3 sigma against 0.05 dB, schematic). ``start`` may also be held high from reset:
the search then starts on the first rising edge after ``zero`` falls (54 ns), as in the
sequence above, so the tone must be on by 51 ns there too. A second ``start`` without a
reset is ignored and the code holds, and a new trim needs a new reset, because the zero is
taken only after reset. ``rst_n`` low at any time clears the code to 0 and starts the zero
again.

Trim logic
----------

The logic (``rtl/silgam_trim.sv``) sits beside the chip and is clocked by ``clk``.

.. list-table::
   :header-rows: 1

   * - State
     - Length
     - Action
   * - ZEROING
     - 12 cycles from reset
     - ``zero`` high, code 0, ``start`` not taken
   * - IDLE
     - until ``start``
     - ``zero`` low, code held; ``start`` begins a search unless ``done`` is high
   * - TRIAL
     - 1 cycle a bit
     - the bit under trial is set; the comparator decides while ``clk`` is low
   * - DECIDE
     - 1 cycle a bit
     - the bit is cleared if ``high``, and the next bit is set; ``done`` rises after bit 0

The comparator's decision reads ``high`` when the output tap is above the reference, that
is when the gain is above the balance gain of 14 dB (the model reads a balance of exactly
0 dB as low). Because the gain rises with the code, the search ends on the largest code
whose gain is not above the balance gain, or on code 0.

The stock OpenROAD flow of the kit (``flow/run_flow.sh``, ``flow/config.mk``,
``flow/constraint.sdc``) takes the logic to detailed routing at the slow and fast Liberty
corners together, with a 5 % derate early and late on cells and nets. The flow's
``make lvs`` fails as installed, so the script stops after the routed timing report and
streams no GDS. Port budgets count from the mean clock arrival at the registers.

.. list-table::
   :header-rows: 1

   * - Port
     - Delay outside, min to max (ns)
     - Reason
   * - ``high`` (in)
     - 2.0 to 2.6
     - the comparator decides after the falling edge, settled 2.6 ns after the rising edge at slow
   * - ``start``, ``rst_n`` (in)
     - 0.0 to 1.0
     - from the tester after the rising edge
   * - ``code[4:0]``, ``zero`` (out, 20 fF)
     - valid 1.0 ns after the edge
     - the bias settles over the rest of the 8 ns bit
   * - ``done`` (out, 10 fF)
     - valid 2.0 ns after the edge
     - read by the tester

The routed logic has 103 cells (18 flip-flops, 58 gates, 15 repair and port buffers,
5 inverters and 7 clock-tree cells, without 649 fill cells) on 1600 um2 at 41 %
utilisation. The ``flow`` bench gives a worst setup slack of 0.453 ns (slow; 0.776 ns at
fast), a worst hold slack of 0.122 ns (fast; 0.291 ns at slow), and no router DRC, antenna,
slew, fanout, capacitance or timing-repair violation.

Logic testbench
~~~~~~~~~~~~~~~

The self-checking testbench ``tb/silgam_trim_tb.sv`` runs the logic against two instances
of the model, one in the loop and one whose code the testbench sweeps to find the code that
the gain law gives. The model's parameters for each corner are typed in from the fit of the
law to the extracted sweep bench at 60 GHz. It runs in Icarus and in Verilator, and the
``logic`` bench adds the failures of both (621 checks each). The reset test
``tb/silgam_trim_reset_tb.sv`` runs in Icarus, which keeps x and z, and counts unknown
outputs at 10 times after each of 21 resets.

.. list-table::
   :header-rows: 1

   * - Case
     - Checked
   * - datasheet_sequence
     - the trim bench's times above: reset values, ``zero`` for 12 cycles, ``done`` at 94 ns,
       the code at 95 ns equal to the gain law's, then held for 100 cycles
   * - search at each corner's law (35 cases)
     - tt, slow_cold and fast_hot at their fit temperatures and at -20 and 85 C, comparator
       offsets of 0, +/-0.1 and +/-0.25 dB: ``done`` within 16 cycles of ``start``, the code
       equal to the gain law's, and held for 100 cycles while the reference moves by 3 dB
   * - search_code_0 to search_code_31, search_below_code_0
     - the reference set between the gains of adjacent codes, so that every code is the
       answer once, and once below code 0
   * - threshold_exact_code_16, threshold_exact_code_13
     - the balance exactly 0 at that code, where the bit must be kept
   * - start_held_from_reset
     - ``zero`` still lasts 12 cycles, the search starts after it, ``done`` within 16 cycles
       of its end, and the code and ``done`` hold with ``start`` still high
   * - reset_after_5_search_cycles, reset_after_8_search_cycles
     - reset in the middle of a search clears the outputs at once, and a full search follows
   * - second_start_without_reset
     - with the reference moved 2 dB, a second ``start`` leaves the code and ``done`` for
       48 cycles
   * - search_tt_27C_57GHz, search_tt_27C_64GHz
     - a search at each band edge
   * - every case
     - code 0, ``zero`` high and ``done`` low while reset is held, no x or z on ``code``,
       ``zero`` or ``done`` after reset, ``zero`` low after it ends
   * - reset test
     - reset in ZEROING (first, sixth and last cycle), in IDLE, in the trial and decide of
       each bit, after ``done`` and after a long ``start``, and from power-up four ways (in
       reset from time 0, reset unknown, clocked out of reset, no clock)

Verilator is two-state, so its x and z checks always pass. That coverage comes from Icarus.

Performance
-----------

Every row of the specification and every own row of the project (marked *own*) is listed
below with its figure at each sign-off corner, from the clean-clone run of ``.ci/run`` at
commit a84122e (``signoff run signoff/silgam.toml``). Rows with an ``at`` condition run at
their corner with that supply or temperature. Where a row asks for mismatch samples, the
figure is the range of the samples, or the mean plus or minus 3 sigma as the condition
says. *Stretch* rows gate nothing. Every missed row stands in ``signoff/pending`` with its
attempts, which ``doc/failures.rst`` records. Sign-off's own table calls every netlist of this
configuration "schematic", but each run's ``cells.spice`` holds the extracted stages and
DAC.

.. list-table::
   :header-rows: 1

   * - Row
     - Condition
     - Limit
     - tt
     - slow_cold
     - fast_hot
     - Bench, view
     - Status
   * - function_typical
     - 
     - 12.5 to 15.5 dB
     - 14.02
     - 
     - 
     - trim, extracted
     - met
   * - function
     - 
     - 12.5 to 15.5 dB
     - 14.02
     - 14.21
     - 13.60
     - trim, extracted
     - met
   * - s21_trimmed
     - 5 samples
     - 12.5 to 15.5 dB
     - 13.95 to 14.14
     - 14.07 to 14.34
     - 13.47 to 13.76
     - trim, extracted
     - met
   * - search_cycles
     - 5 samples
     - at most 16 cycles
     - 11
     - 11
     - 11
     - trim, extracted
     - met
   * - stability_k
     - 
     - at least 1
     - 3.75
     - 3.52
     - 3.85
     - sweep, extracted
     - met
   * - stability_mu
     - 
     - at least 1
     - 1.022
     - 1.022
     - 1.022
     - sweep, extracted
     - met
   * - s11
     - 
     - at most -7 dB
     - -14.61
     - -10.96
     - -15.60
     - trim, extracted
     - met
   * - dac_range
     - 
     - at least 6 dB
     - 6.42
     - 6.27
     - 6.79
     - sweep, extracted
     - met
   * - dac_step
     - 
     - at most 0.5 dB
     - 0.484
     - 0.488
     - 0.494
     - sweep, extracted
     - met
   * - dac_monotonic
     - 
     - at least 0 dB
     - 0.064
     - 0.063
     - 0.064
     - sweep, extracted
     - met
   * - power
     - 
     - at most 32 mW
     - 20.31
     - 
     - 
     - trim, extracted
     - met
   * - vce_peak
     - vdd 1.32
     - at most 1.55 V
     - 1.387
     - 1.384
     - 1.386
     - trim, extracted
     - met
   * - model_agreement
     - 
     - at most 1 dB
     - 0.068
     - 0.088
     - 0.079
     - model, model and extracted
     - met
   * - stage1_stability
     - 
     - at least 1
     - 1.022
     - 1.026
     - 1.020
     - stages, extracted
     - met
   * - stage2_stability
     - 
     - at least 1
     - 1.056
     - 1.064
     - 1.048
     - stages, extracted
     - met
   * - startup
     - 
     - at most 2 %
     - 0.060
     - 0.064
     - 0.121
     - startup, extracted
     - met
   * - stage1_gmax (stretch)
     - 
     - at most 3 dB
     - 13.99
     - 12.85
     - 15.28
     - stages, extracted
     - missed, pending
   * - stage2_gmax (stretch)
     - 
     - at most 3 dB
     - 13.51
     - 12.57
     - 14.62
     - stages, extracted
     - missed, pending
   * - noise_figure (stretch)
     - 
     - at most 7 dB
     - 6.60
     - 6.18
     - 7.27
     - noise, extracted
     - missed, pending
   * - logic_bench
     - Icarus and Verilator, no transistor corner
     - at most 0 failures
     - 0
     - 
     - 
     - logic, model and RTL
     - met
   * - logic_reset
     - Icarus and Verilator, no transistor corner
     - at most 0 outputs
     - 0
     - 
     - 
     - logic, model and RTL
     - met
   * - flow_setup
     - slow and fast Liberty, 5 % derate
     - at least 0 ns
     - 0.453
     - 
     - 
     - flow, routed logic
     - met
   * - flow_hold
     - slow and fast Liberty, 5 % derate
     - at least 0 ns
     - 0.122
     - 
     - 
     - flow, routed logic
     - met
   * - flow_route
     - slow and fast Liberty, 5 % derate
     - at most 0 violations
     - 0
     - 
     - 
     - flow, routed logic
     - met
   * - function_cold_fast (own)
     - temp -20
     - 12.5 to 15.5 dB
     - 
     - 
     - 13.47
     - trim, extracted
     - met
   * - vce_peak_cold_fast (own)
     - temp -20
     - at most 1.55 V
     - 
     - 
     - 1.460
     - trim, extracted
     - met
   * - function_hot_slow (own)
     - temp 85; 5 samples
     - 12.5 to 15.5 dB
     - 
     - 12.21 to 12.30
     - 
     - trim, extracted
     - missed, pending
   * - stability_k_cold_fast (own)
     - temp -20
     - at least 1
     - 
     - 
     - 2.96
     - sweep, extracted
     - met
   * - stability_mu_cold_fast (own)
     - temp -20
     - at least 1
     - 
     - 
     - 1.022
     - sweep, extracted
     - met
   * - dac_range_cold_high (own)
     - vdd 1.32
     - at least 6 dB
     - 
     - 5.71
     - 
     - sweep, extracted
     - missed, pending
   * - dac_step_hot_low (own)
     - vdd 1.08
     - at most 0.5 dB
     - 
     - 
     - 0.508
     - sweep, extracted
     - missed, pending
   * - stage1_stability_cold_fast (own)
     - temp -20
     - at least 1
     - 
     - 
     - 1.016
     - stages, extracted
     - met
   * - stage2_stability_cold_fast (own)
     - temp -20
     - at least 1
     - 
     - 
     - 1.036
     - stages, extracted
     - met
   * - code0_gain (own)
     - 10 samples, mean plus 3 sigma
     - at most 13 dB
     - 10.21
     - 8.87
     - 11.01
     - ends, extracted
     - met
   * - code31_gain (own)
     - 10 samples, mean less 3 sigma
     - at least 15 dB
     - 15.68
     - 14.23
     - 16.76
     - ends, extracted
     - missed, pending
   * - code31_gain_hot_slow (own)
     - temp 85; 10 samples, mean less 3 sigma
     - at least 15 dB
     - 
     - 12.12
     - 
     - ends, extracted
     - missed, pending
   * - code16_gain_cold_fast (own)
     - temp -20
     - at most 17 dB
     - 
     - 
     - 17.17
     - ends, extracted
     - missed, pending
   * - offset (own)
     - 10 samples, mean -/+ 3 sigma
     - -0.2 to 0.2 dB
     - -0.256 / 0.262
     - -0.214 / 0.280
     - -0.320 / 0.244
     - offset, schematic
     - missed, pending
   * - hold_drift (own)
     - 10 samples, mean plus 3 sigma
     - at most 0.05 dB
     - 0.006
     - 0.005
     - 0.007
     - offset, schematic
     - met
   * - settle_cold_fast (own)
     - temp -20
     - at most 0.1 dB
     - 
     - 
     - 0.244
     - trim, extracted
     - missed, pending
   * - settle (own)
     - 
     - at most 0.1 dB
     - 0.022
     - 0.054
     - 0.064
     - trim, extracted
     - met
   * - tester_sensitivity (own)
     - 
     - at most 0.4 dB
     - 0.323
     - 0.367
     - 0.281
     - tester, extracted
     - met
   * - balance_gain (own)
     - 
     - 13.66 to 14.34 dB
     - 14.02
     - 14.30
     - 13.71
     - model, model and extracted
     - met
   * - balance_spread (own)
     - 30 samples, sigma
     - at most 0.083 dB
     - 0.054
     - 0.055
     - 0.054
     - balance, schematic
     - met

At the trimmed code the search ends on code 15 at tt, 29 at slow_cold and 9 at fast_hot,
where S21 is 14.16, 14.32 and 13.71 dB, and the DC power is 20.3, 19.7 and 22.2 mW. Every
one of the 27 trim runs took 126 to 164 CPU-s of ngspice, against the plan's 3 minutes. The
drawn cells' own configurations pass DRC, LVS and their own rows in the same run (SIGNOFF
PASS), and silgam ends SIGNOFF OPEN with every failure on the pending list.

Real-number model
-----------------

The model gives S21 in dB against code, temperature and frequency. The bias current of
both stages in DAC steps is ``i = CODE_ZERO + code``, and each stage's voltage gain goes as
``i / (i + CODE_KNEE)``, so at 60 GHz and the fit temperature

   S21 = GAIN_TOP_DB + 40 log10(i / (i + CODE_KNEE))

Each of the three parameters drifts linearly with temperature, and the band adds
``SLOPE_DB_PER_GHZ (f - 60 GHz) + CURVE_DB_PER_GHZ2 (f - 60 GHz)^2``. The detector pair and
the comparator are one decision on the tone ratio,

   balance = (rf_in + S21) - (ref_in + TARGET_DB) + OFFSET_DB

in dB and dBm, latched into ``high`` on the falling edge of ``clk`` when it is above 0.

The ``model`` bench fits the parameters at each corner from fresh runs of the extracted
chain: ``.sp`` from 57 to 64 GHz at codes 0, 4, 10, 20 and 31 at the corner's temperature and
at the far end of -20 to 85 C, and an ``.ac`` of the detector inputs at code 16 for
``TARGET_DB``. It then runs the model in Icarus and the transistors again at codes and
temperatures that the fit did not use (the other 27 codes at the corner's temperature, and
codes 2, 7, 15 and 26 at the midpoint and at the other end of the range), and gives the
largest difference at 60 GHz as ``s21_error_db``.

.. list-table::
   :header-rows: 1

   * - Figure of the model bench
     - tt
     - slow_cold
     - fast_hot
   * - ``s21_error_db``, at most 1 dB (model_agreement)
     - 0.068
     - 0.088
     - 0.079
   * - ``target_db``, 13.66 to 14.34 dB (balance_gain, own row)
     - 14.02
     - 14.30
     - 13.71
   * - fit error at the fit points, 60 GHz (dB)
     - 0.060
     - 0.058
     - 0.078
   * - ``GAIN_TOP_DB`` (dB)
     - 19.77
     - 18.06
     - 21.32
   * - ``CODE_ZERO``, ``CODE_KNEE`` (DAC steps)
     - 13.56, 10.98
     - 13.13, 10.07
     - 13.99, 12.61
   * - ``TOP_DB_PER_K`` (dB/K)
     - -0.0245
     - -0.0266
     - -0.0217
   * - ``ZERO_PER_K``, ``KNEE_PER_K`` (steps/K)
     - 0.0056, -0.0139
     - 0.0052, -0.0175
     - 0.0084, -0.0060
   * - ``SLOPE_DB_PER_GHZ``, ``CURVE_DB_PER_GHZ2``
     - 0.0265, -0.0071
     - -0.0059, -0.0092
     - 0.0602, -0.0047
   * - checks at codes and temperatures outside the fit
     - 39
     - 35
     - 35

The figures are from the model bench in the clean-clone run at commit a84122e.

One slope and curvature for every code leave about 0.3 dB between the model and the chain
over the band (``band_error_db``), because code 0 rises about 0.4 dB from 57 to 64 GHz while
code 31 bends down. Only 60 GHz is judged.

.. figure:: model_agreement.png

   S21 at 60 GHz against code, model and transistors at the corner's temperature, from
   ``make model-curves`` (model bench at each corner, extracted).

Model-level trim yield
~~~~~~~~~~~~~~~~~~~~~~

``make model-yield`` runs 1000 searches of ``rtl/silgam_trim.sv`` against the model at each
corner in Icarus, with the parameters of a fresh model bench run and seeded normal draws of
a shift of the whole gain law for mirror mismatch, the detector and comparator offset, and
the tap ratio. The sigmas come from the ends bench (code 0, the wider end), the offset bench
and the balance bench. The results are recorded in ``doc/model_yield.txt``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Sigmas, mirror / offset / tap (dB)
     - Nominal code
     - Inside 12.5 to 15.5 dB
     - Lowest to highest (dB)
   * - tt
     - 0.236 / 0.087 / 0.054
     - 14
     - 100 %
     - 13.52 to 14.30
   * - slow_cold
     - 0.218 / 0.083 / 0.054
     - 28
     - 100 %
     - 13.75 to 14.61
   * - fast_hot
     - 0.265 / 0.093 / 0.054
     - 8
     - 100 %
     - 13.08 to 14.00

The model has no compression term, while the trim bench balances the tone gain, which is
0.13 to 0.18 dB under S21, so the closed-loop search ends one code higher (15, 29 and 9).
The offset sigma is taken from the offset row's 3 sigma, which misses its own 0.2 dB limit.

.. figure:: model_gain.png

   Gain at the trimmed code against frequency at the corner's temperature, and against
   temperature at 60 GHz, from ``make model-curves`` (model). A code trimmed at one
   temperature moves by about 1.6 to 2.1 dB over -20 to 85 C, so the trim must be run at
   the temperature of use.

Trim budget
-----------

The trim lands within the window when the terms below, systematic ones added and random ones
at 3 sigma, stay inside 1.5 dB of 14 dB.

.. list-table::
   :header-rows: 1

   * - Term
     - Kind
     - Allotted, dB
     - tt / slow_cold / fast_hot, dB
     - Run
   * - Quantisation, one-sided search
     - systematic
     - 0.25
     - 0.247 (half of the largest step, 0.494)
     - sweep (dac_step)
   * - Reference termination (rppd), tap cmim and detector inputs at their corners
     - systematic
     - 0.34
     - 0.02 / 0.30 / 0.29 (balance 14.02 / 14.30 / 13.71)
     - model (target_db, own row balance_gain)
   * - Compression, tone gain against the .sp S21 at the trimmed code
     - systematic
     - 0.1
     - 0.14 / 0.11 / 0.11
     - trim (s21_db less gain_db)
   * - Settling left at the decision
     - systematic
     - 0.1
     - 0.022 / 0.054 / 0.064
     - trim (settle)
   * - Tester's source match (0.15) and 20 fF more pad at any port
     - systematic
     - 0.4
     - 0.32 / 0.37 / 0.28
     - tester (tester_sensitivity)
   * - Detectors, tap ratio and comparator after the zero, 3 sigma
     - random
     - 0.2
     - 0.26 / 0.28 / 0.32
     - offset (offset, schematic)
   * - Sum
     -
     - 1.39
     - 1.01 / 1.36 / 1.32
     -

The figures are extracted except the offset line, from the clean-clone run at commit
a84122e. The compression line is over its allotment by up to 0.04 dB and the offset line by
up to 0.12 dB, and the sum stays inside the 1.5 dB window at every corner. The offset bench
drives the detectors through the chip's own tap and reference port, so its line holds the
tap and port ratio spread too (the balance spread alone is 0.054 dB sigma).

Crossings
---------

The block benches were run once at six crossings of process, supply, temperature and
passives that the locked corners miss, from ``make crossings`` (configuration
``crossings/silgam_crossings.toml``, outside CI, extracted, nominal devices, and two
mismatch samples for the offset bench, which is schematic). Each crossing also ran at
-20 C, 1.32 V and 1.08 V where an own row asks for it. The figures come from one
``signoff sim`` run of the block benches and one of the offset bench at the six crossings
on the drawn core, and the noise figures from a later run of the noise bench alone, after
it was referred to a source at 290 K.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Trim, dB (code)
     - Range, largest step, dB
     - Least stage mu (at -20 C)
     - NF, dB
     - Settle, dB
     - Tester, dB
     - Offset, dB (3 sigma of 2 samples)
   * - ss, 1.32 V, -20 C, wcs passives
     - 14.21 (21)
     - 5.71, 0.459
     - 1.026
     - 6.11
     - 0.080
     - 0.37
     - 0.04 to 0.12
   * - ff, 1.08 V, 85 C, bcs passives
     - 13.55 (12)
     - 7.21, 0.508
     - 1.020 (1.016)
     - 7.33
     - 0.066
     - 0.29
     - -0.07 to 0.09
   * - ss, 1.08 V, -20 C, bcs passives
     - 11.75 (31)
     - 6.43, 0.453
     - 1.016
     - 7.35
     - 0.021
     - 0.26
     - 0.07 to 0.11
   * - ff, 1.32 V, 85 C, wcs passives
     - 13.76 (1); 14.81 (0) at -20 C
     - 6.08, 0.529
     - 1.023 (0.971)
     - 6.16
     - 0.063
     - 0.40
     - -0.05 to 0.03
   * - tt, 1.2 V, 27 C, bcs res, wcs cap
     - 13.55 (13)
     - 6.66, 0.480
     - 1.025 (1.022)
     - 6.59
     - 0.033
     - 0.37
     - 0.02 to 0.10
   * - tt, 1.2 V, 27 C, wcs res, bcs cap
     - 14.37 (19)
     - 6.13, 0.486
     - 1.020 (1.018)
     - 6.72
     - 0.070
     - 0.33
     - 0.00 to 0.04

Every search took 11 cycles, the zero held (drift at most 0.009 dB), start-up stayed within
0.26 %, S11 under -11.2 dB and the power under 24.2 mW. The crossings find these faults,
which are not mended and stand in ``signoff/pending``:

* Slow devices with fast passives at 1.08 V and -20 C end the search at code 31 with
  11.75 dB, 0.75 dB under the window, because S21 at code 31 is 11.81 dB there. Their
  noise figure is 7.35 dB.
* Fast devices with slow passives at 1.32 V and 85 C have a first step of 0.529 dB. At
  -20 C their search ends at code 0 with 14.81 dB (S21 at code 16 is 20.47 dB against the
  own row's 17 dB, and the peak V_CE is 1.516 V), stage 1 alone has a mu of 0.971, and the
  gain error at the decision is 0.190 dB. At 1.08 V their first step is 0.548 dB.
* Fast devices with fast passives at 1.08 V and 85 C have a first step of 0.508 dB (the
  own row dac_step_hot_low), and at -20 C a gain error at the decision of 0.225 dB.
* Slow devices with slow passives at 1.32 V and -20 C have 5.71 dB of range (the own row
  dac_range_cold_high), and so have slow devices with fast passives at 1.32 V (5.91 dB) and
  typical devices with wcs resistors and bcs capacitors at 1.32 V (5.93 dB).
* Typical devices with wcs resistors and bcs capacitors have a first step of 0.502 dB at
  1.08 V, and typical devices with bcs resistors and wcs capacitors a gain error at the
  decision of 0.116 dB at -20 C.

Against the same run on the schematic before the layout, the drawn core needs 2 to 4 codes
more wherever the search is not pinned, its range is 0.12 to 0.31 dB wider, and the
tester's source match moves the balance about twice as much (0.26 to 0.40 dB against 0.13
to 0.29 dB), which has not been traced to its cause. The blocks run took 72.6 CPU-minutes
and the offset run 11.8.

Layout
------

Both gain stages and the bias DAC are drawn from the kit's PCells by short KLayout scripts
(``layout/CELL.py``, ``make layout``), pass the kit's DRC and LVS, and are simulated in every
bench from their capacitance extraction. The DAC's extraction is Magic's with the fingers of
each MOS array joined again (``make pex``), because Magic writes each finger as its own
device. The inductors, the detector pair, the comparator, the tap, the reference port and the
DC blocks are not drawn, and Magic extracts no inductance.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area (um2)
     - Extracted wiring
     - Own row, tt / slow_cold / fast_hot
   * - stage1_core
     - 20,602
     - 237 fF
     - stage mu 1.022 / 1.026 / 1.020
   * - stage2_core
     - 1,302
     - 31 fF
     - stage mu 1.056 / 1.064 / 1.048
   * - bias_dac
     - 157,809
     - 8.7 pF
     - least step 7.10 / 6.28 / 7.54 uA

.. image:: layout_stage1_core.png

.. image:: layout_stage2_core.png

.. image:: layout_bias_dac.png

Stage 1 is an RF row of four Nx=1 HBTs with their collector and base buses fed from the
centre, a vss shield between the buses, the feedback capacitor between them, the mirror row
above with the same centroid, and the two 73 um capacitors of the thermal lead on either side.
Stage 2 has six Nx=1 HBTs abutted on their substrate rings, its collector bus on TopMetal1
and the mirror pair below the array. The DAC places its unit sources in arrays with each
source spread along its rows and a dummy at both ends of every row.

The drawn wiring is heavier than the schematic's estimates (about 5 fF at each stage's base
and 6 to 13 fF at its collector, against 2 and 3 fF), which costs each stage 0.3 to 0.4 dB
of S21 at 60 GHz. Stage 1's base and collector inductors were retuned to 200 and 600 pH for
it, and bit 0 of the DAC is drawn 4 % short, because the first step grew with the layout.

Planted faults
--------------

Each planted fault is a patch that sign-off applies to a copy of the project, and each must
make its row fail.

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip
     - Caught by
   * - ``tests/faults/stage1_mirror_via.patch``
     - the via stack from stage 1's mirror collectors to the bias line left out
     - LVS of stage1_core
   * - ``tests/faults/dac_bit2_weight.patch``
     - DAC bit 2 drawn with the weight of bit 1
     - dac_monotonic of bias_dac
   * - ``tests/faults/tap_bottom_size.patch``
     - the tap's bottom capacitor drawn at the top capacitor's size, which moves the model's
       ``TARGET_DB`` to 8.0 / 8.3 / 7.8 dB
     - balance_gain (model bench)
   * - ``tests/faults/trim_late_clear.patch``
     - the bit under trial cleared one cycle late
     - logic_bench (74 failed checks)

Curves
------

.. figure:: gain_against_code.png

   S21 at 60 GHz against code before trim, at the three sign-off corners (sweep bench,
   extracted). The gain at codes 0, 16 and 31 is 9.48, 14.33 and 15.90 dB at tt, 8.18, 12.94
   and 14.45 dB at slow_cold, and 10.19, 15.30 and 16.98 dB at fast_hot.

.. figure:: sparameters_code16.png

   S-parameters at code 16 at tt from 1 to 120 GHz (sweep bench, extracted). At 60 GHz S11
   is -19.0 dB and S22 -19.0 dB, and the gain is within 3 dB of its peak from about 30 to
   76 GHz.

.. figure:: s21_band_code16.png

   S21 at code 16 over the band at the three corners (sweep bench, extracted). The ripple
   from 57 to 64 GHz is 0.16, 0.20 and 0.27 dB at tt, slow_cold and fast_hot. Over the band
   S11 stays under -14.5, -12.2 and -18.1 dB and S22 under -13.0, -11.8 and -14.5 dB, and
   S12 at 60 GHz is -35.7, -32.8 and -38.7 dB.

.. figure:: noise_figure_code16.png

   Noise figure at code 16 from 50 to 70 GHz at the three corners, referred to a source at
   290 K (``benches/noise_curve.sp``, extracted; the noise bench's own 60 GHz figure is the
   same). It is 6.79, 6.60 and 6.43 dB at 57, 60 and 64 GHz at tt, 6.34, 6.18 and
   6.04 dB at slow_cold, and 7.48, 7.27 and 7.06 dB at fast_hot.

All four curves are drawn by ``make plots`` (``doc/plots.py``), which runs the sweep, noise
and noise curve benches through ``doc/curves.toml``. The noise figure is an estimate from
ngspice's small-signal ``.noise`` with the code held and the clock stopped, because ngspice
has no periodic noise analysis. It leaves out whatever the clocked comparator couples back
through the tap while the clock runs.
