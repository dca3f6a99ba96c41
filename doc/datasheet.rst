Silgam datasheet
================

Silgam is a three-stage 60 GHz amplifier on IHP SG13G2 whose gain is trimmed on chip to
14 dB. Each stage is a common-emitter npn13G2 core, wrapped in a feedback capacitor and
lumped base and collector inductors that bring it close to its maximum achievable gain,
Gmax. A 5-bit current DAC sets the bias of stage 1 from the trim code and gives stages 2 and
3 fixed currents whose shares rise with temperature and with the resistor corner, so that
the gain at a fixed code moves little over the operating range. A capacitive tap at the
output and a reference port terminated in 50 ohm feed a matched pair of HBT detectors, and
a StrongARM comparator tells the successive-approximation logic whether the output is above
the reference. After the search the code stays on its pins.

Every figure in this datasheet comes from simulation, and each names the bench or target
that made it and its view. *Extracted* means that stages 1 and 2 are simulated from the
capacitance extraction of their drawn layout, each with its emitter return computed from the
drawn ground mesh beside it, while stage 3 (with the emitter return of its planned mesh),
the bias DAC and every other block (inductors, detector pair, comparator, tap, reference
port) come from their schematics. *Schematic* means the schematic with estimated wire loads,
and *model* means the real-number model of ``model/silgam_model.sv``.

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
   * - Load at ``rf_out`` during the trim
     - 50 ohm with a reflection of at most 0.01 at 60 GHz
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

Gain stages and bias
--------------------

Each stage is an array of separate Nx=1 npn13G2 devices with its mirror, feedback capacitor
and base feed in its core cell, embedded in ``top/rf_chain.sp`` with its base and collector
inductors, matching, damping and DC blocks. Each core's RF emitters return to ground through
the emitter return of its drawn (stages 1 and 2) or planned (stage 3) ground mesh, which
``tools/emitter_return.py`` computes from ``layout/emitter_mesh.py`` with the partial
self-inductance of a rectangular bar, L = (mu0 l / 2 pi) [ln(2 l / (w + t)) + 1/2 +
0.2235 (w + t) / l], the mutual partial inductance of parallel bars (Grover, Inductance
Calculations), the bars joined as a network, and the kit's sheet and via resistances.

.. list-table::
   :header-rows: 1

   * - Stage
     - RF devices
     - Bias
     - Current at tt, 27 C (mA)
     - Emitter return
   * - 1
     - 4
     - coded: out1 = I0 + code x 2.50 uA
     - 0.16 at code 0, 0.38 at code 16, 0.70 at code 31
     - 0.32 pH, 0.49 ohm (drawn)
   * - 2
     - 6
     - fixed: out2
     - 8.3
     - 0.27 pH, 0.33 ohm (drawn)
   * - 3
     - 6
     - fixed: out3
     - 6.8
     - 0.27 pH, 0.33 ohm (planned)

The currents are from the gain table (``make gain-table``, each stage alone on the DAC's
law, schematic). Stage 3 is the output stage. Its six devices and its 24 ohm rsil feed keep
the collector near 1.15 V at 1.32 V. With 0 dBm out, peak V_CE at the device pins is
1.48 V with 550 uA into its bias pin and 1.52 V with 300 uA (a 3 ns, 60 GHz transient of
stage 3 alone at ff, -20 C, 1.32 V, schematic).

The DAC (``cells/make_bias_dac.py``) builds every output from three quiet lines that never
switch. The fixed line copies ``iref``. The PTAT line comes from a Widlar cell (four diode
and four Nx=10 HBTs at a density ratio of 30 over an rppd). The tracking line is the current
left in six diode HBTs beside an rsil resistor that takes three quarters of a 100 uA copy of
``iref`` at tt and 27 C, so it rises as the HBTs' V_BE falls and the rsil rises when hot and
at wcs resistors. Only ``out1`` carries bits. They are cascoded sources on the fixed line,
steered by a PMOS pair between ``out1`` and a dump, with a make-before-break driver per bit.

.. list-table:: Shares of each output at tt and 27 C (uA)
   :header-rows: 1

   * - Output
     - Fixed
     - PTAT
     - Tracking
     - LSB
   * - out1 (stage 1)
     - 17.7
     - 24.0
     - 21.7
     - 2.50
   * - out2 (stage 2)
     - 955.0
     - 13.1
     - 128.9
     -
   * - out3 (stage 3)
     - 307.0
     - 162.9
     -
     -

.. list-table:: Each line's output against its share at tt and 27 C (%), DAC alone into 0.5 V
   :header-rows: 1

   * - Point
     - Fixed
     - PTAT
     - Tracking
   * - tt, -20 C
     - 100.2
     - 87.7
     - 32.6
   * - tt, 85 C
     - 100.2
     - 114.6
     - 168.3
   * - ss, wcs passives, 27 C
     - 100.2
     - 93.1
     - 131.2
   * - ff, bcs passives, 27 C
     - 100.2
     - 108.3
     - 61.4
   * - ss, wcs passives, 85 C
     - 100.1
     - 106.5
     - 192.0
   * - ff, bcs passives, -20 C
     - 100.3
     - 94.9
     - 3.8

The line figures are from scratch decks of the DAC alone. The DAC's own current (all that
does not reach an output) is 0.57 to 0.60 mA over the 32 codes at tt. ``out1`` settles
within 0.31 % of its final value 3 ns after the code steps 16 to 8, 15 to 16, 0 to 31 and
31 to 0 at tt, slow and fast (stage mirrors as loads), and ``out2`` and ``out3`` move by at
most 0.12 %. The least step of ``out1`` is 2.51 / 2.47 / 2.52 uA at tt / slow_cold / fast_hot (dac bench, schematic).

The shares come from a search over the gain table (``tools/gain_table.py``): each stage alone
swept against the current into its bias pin at every process corner with its own passives,
at -20, 27 and 85 C and at 1.08, 1.2 and 1.32 V, and at the passive crossings, with the DAC's
lines measured at the same points, and the chain taken as the cascade of the three stages.
The search asks for code 0 at most 12.0 dB and code 31 at least 16.3 dB (about a dB inside
the end-code rows, for the tap, pads and mismatch that the cascade leaves out), steps of
0.02 to 0.47 dB, at most 0.95 dB of drift at the code found at 27 C, stage 2 at least
650 uA (its stability at fast devices with wcs passives and -20 C) and at most 24 mA in the
stages at tt. Over the 27 points of the process corners with their own passives the cascade
gives a code-0 spread of 1.63 dB, a slope ratio of 1.25, code 0 at most 11.31 dB, code 31 at
least 16.98 dB, steps of 0.122 to 0.402 dB and 0.58 dB of drift. The whole table, with each
stage's gain against its current, is ``doc/gain_table.md``.

Stages 2 and 3 are kept off the code because a coded stage adds its own spread to the spread
that the range must cover, and stage 1 at low current has the steepest gain against current
(about 32 dB a decade of its current at tt, from the model's fit), so it alone gives the range with even
steps. The tracking share holds the gain at a fixed code flat against temperature where a
PTAT share alone could not (``doc/failures.rst``, Law of the two-stage DAC on three stages).
It follows the resistor corner rather than the device corner, so the locked corners, where
slow devices come with wcs resistors, are held, and the passive crossings that pair slow
devices with bcs resistors or fast devices with wcs resistors are not (Operating range).

Trim procedure
--------------

The supply must stay at the value used for the trim. A fast part trimmed at 1.2 V falls
under 12.5 dB at 1.08 V. The tester runs these steps at the temperature and supply of use.
The times in brackets are those of the closed-loop ``trim`` bench, which runs the same
sequence on the whole chip with the logic in co-simulation.

#. Apply ``vdd`` and the 50 uA reference current with ``rst_n`` low and both tone outputs
   off, and wait at least 1 us for the bias to start. The ``startup`` bench holds the stage
   currents within 0.003 % of their final values at 1 us (stages 1 and 2 extracted).
#. Apply the 250 MHz clock through a source of about 50 ohm and release ``rst_n`` (the bench
   releases it at 4 ns, with the first rising edge at 2 ns). The logic sets the code to 0 and
   holds ``zero`` high for 12 rising edges from the first one after the release, while the
   detector pair stores its offsets. The tone must be off.
#. Wait until ``zero`` is low (50 ns).
#. Apply the -20 dBm 60 GHz tone to ``rf_in`` and ``ref_in`` together, each through 50 ohm
   with a source reflection of at most 0.15 and at most 20 fF more probe pad than the
   20 fF that the benches use at each port, and with ``rf_out`` into 50 ohm with a
   reflection of at most 0.01, for example through an attenuator at the output probe whose
   own reflection counts against that bound (51 ns).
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
commit 000eaa2 (``signoff run signoff/silgam.toml``), and tester_load's from the run at
commit c84cf1e. Rows with an ``at`` condition run at
their corner with that supply or temperature. Where a row asks for mismatch samples, the
figure is the range of the samples, or the mean plus or minus 3 sigma as the condition
says. *Stretch* rows gate nothing. Every missed row stands in ``signoff/pending`` with its
attempts, which ``doc/failures.rst`` records. Sign-off's own table calls every netlist of this
configuration "schematic", but each run's ``cells.spice`` holds the extracted stages 1
and 2.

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
     - 14.05
     - 
     - 
     - trim, extracted
     - met
   * - function
     - 
     - 12.5 to 15.5 dB
     - 14.05
     - 14.12
     - 13.82
     - trim, extracted
     - met
   * - s21_trimmed
     - 5 samples
     - 12.5 to 15.5 dB
     - 13.20 to 13.46
     - 13.66 to 14.11
     - 12.90 to 13.15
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
     - 13.00
     - 11.96
     - 14.29
     - sweep, extracted
     - met
   * - stability_mu
     - 
     - at least 1
     - 1.015
     - 1.015
     - 1.015
     - sweep, extracted
     - met
   * - s11
     - 
     - at most -7 dB
     - -10.87
     - -13.65
     - -9.19
     - trim, extracted
     - met
   * - dac_range
     - 
     - at least 6 dB
     - 8.18
     - 8.52
     - 7.57
     - sweep, extracted
     - met
   * - dac_step
     - 
     - at most 0.5 dB
     - 0.332
     - 0.363
     - 0.294
     - sweep, extracted
     - met
   * - dac_monotonic
     - 
     - at least 0 dB
     - 0.187
     - 0.174
     - 0.189
     - sweep, extracted
     - met
   * - power
     - 
     - at most 32 mW
     - 22.49
     - 
     - 
     - trim, extracted
     - met
   * - vce_peak
     - vdd 1.32
     - at most 1.55 V
     - 1.357
     - 1.368
     - 1.335
     - trim, extracted
     - met
   * - model_agreement
     - 
     - at most 1 dB
     - 0.061
     - 0.090
     - 0.128
     - model, model and extracted
     - met
   * - stage1_stability
     - 
     - at least 1
     - 1.022
     - 1.026
     - 1.019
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
     - 0.0003
     - 0.0021
     - 0.0003
     - startup, extracted
     - met
   * - stage1_gmax (stretch)
     - 
     - at most 3 dB
     - 14.41
     - 13.60
     - 15.39
     - stages, extracted
     - stretch, missed
   * - stage2_gmax (stretch)
     - 
     - at most 3 dB
     - 13.59
     - 12.78
     - 14.59
     - stages, extracted
     - stretch, missed
   * - noise_figure (stretch)
     - 
     - at most 7 dB
     - 8.56
     - 7.97
     - 9.47
     - noise, extracted
     - stretch, missed
   * - logic_bench
     - 
     - at most 0 failures
     - 0.000
     - 
     - 
     - logic, model and RTL
     - met
   * - logic_reset
     - 
     - at most 0 outputs
     - 0.000
     - 
     - 
     - logic, model and RTL
     - met
   * - flow_setup
     - 
     - at least 0 ns
     - 0.453
     - 
     - 
     - flow, routed logic
     - met
   * - flow_hold
     - 
     - at least 0 ns
     - 0.122
     - 
     - 
     - flow, routed logic
     - met
   * - flow_route
     - 
     - at most 0 violations
     - 0.000
     - 
     - 
     - flow, routed logic
     - met
   * - function_cold_fast (own)
     - temp -20
     - 12.5 to 15.5 dB
     - 
     - 
     - 13.49
     - trim, extracted
     - met
   * - vce_peak_cold_fast (own)
     - temp -20
     - at most 1.55 V
     - 
     - 
     - 1.424
     - trim, extracted
     - met
   * - function_hot_slow (own)
     - temp 85; 5 samples
     - 12.5 to 15.5 dB
     - 
     - 13.95 to 14.36
     - 
     - trim, extracted
     - met
   * - stability_k_cold_fast (own)
     - temp -20
     - at least 1
     - 
     - 
     - 9.71
     - sweep, extracted
     - met
   * - stability_mu_cold_fast (own)
     - temp -20
     - at least 1
     - 
     - 
     - 1.015
     - sweep, extracted
     - met
   * - dac_range_hot_slow (own)
     - temp 85
     - at least 6 dB
     - 
     - 6.19
     - 
     - sweep, extracted
     - met
   * - dac_step_cold_high (own)
     - vdd 1.32
     - at most 0.5 dB
     - 
     - 0.374
     - 
     - sweep, extracted
     - met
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
   * - s21_trimmed_cold_fast (own)
     - temp -20
     - 12.5 to 15.5 dB
     - 
     - 
     - 11.95
     - trim, extracted
     - missed, pending
   * - s11_cold_fast (own)
     - temp -20
     - at most -7 dB
     - 
     - 
     - -8.28
     - trim, extracted
     - met
   * - stage3_stability_cold_fast (own)
     - temp -20
     - at least 1
     - 
     - 
     - 1.003
     - stages, extracted
     - met
   * - drift_held_code_high (own)
     - vdd 1.32
     - at most 1 dB
     - 0.520
     - 
     - 
     - drift, extracted
     - met
   * - stage3_stability (own)
     - 
     - at least 1
     - 1.005
     - 1.006
     - 1.004
     - stages, extracted
     - met
   * - drift_held_code (own)
     - 
     - at most 1 dB
     - 0.386
     - 0.103
     - 0.351
     - drift, extracted
     - met
   * - code0_gain (own)
     - 10 samples, mean plus 3 sigma
     - at most 13 dB
     - 11.75
     - 10.50
     - 12.46
     - ends, extracted
     - met
   * - code31_gain (own)
     - 10 samples, mean less 3 sigma
     - at least 15 dB
     - 17.61
     - 16.95
     - 17.45
     - ends, extracted
     - met
   * - code0_gain_hot_high (own)
     - temp 85; vdd 1.32; 10 samples, mean plus 3 sigma
     - at most 13 dB
     - 12.43
     - 
     - 
     - ends, extracted
     - met
   * - code31_gain_hot_slow (own)
     - temp 85; 10 samples, mean less 3 sigma
     - at least 15 dB
     - 
     - 15.63
     - 
     - ends, extracted
     - met
   * - code16_gain_cold_fast (own)
     - temp -20
     - at most 17 dB
     - 
     - 
     - 15.25
     - ends, extracted
     - met
   * - offset (own)
     - 10 samples, mean -/+ 3 sigma
     - -0.2 to 0.2 dB
     - -0.259 / 0.250
     - -0.229 / 0.265
     - -0.323 / 0.240
     - offset, schematic
     - missed, pending
   * - hold_drift (own)
     - 10 samples, mean plus 3 sigma
     - at most 0.05 dB
     - 0.0065
     - 0.0053
     - 0.0070
     - offset, schematic
     - met
   * - settle_cold_fast (own)
     - temp -20
     - at most 0.1 dB
     - 
     - 
     - 0.010
     - trim, extracted
     - met
   * - settle (own)
     - 
     - at most 0.1 dB
     - 0.0034
     - 0.0064
     - 0.0087
     - trim, extracted
     - met
   * - tester_sensitivity (own)
     - 
     - at most 0.4 dB
     - 0.239
     - 0.253
     - 0.336
     - tester, extracted
     - met
   * - tester_load (own)
     - 
     - at most 0.1 dB
     - 0.090
     - 0.088
     - 0.092
     - tester, extracted
     - met
   * - balance_gain (own)
     - 
     - 13.66 to 14.34 dB
     - 14.03
     - 14.30
     - 13.72
     - model, model and extracted
     - met
   * - balance_spread (own)
     - 30 samples, sigma
     - at most 0.083 dB
     - 0.042
     - 0.042
     - 0.042
     - balance, schematic
     - met

At the trimmed code the search ends on code 10 at tt, 14 at slow_cold and 8 at fast_hot,
where S21 is 13.49, 13.87 and 13.19 dB, and the DC power is 22.5, 17.5 and 28.6 mW. Every
one of the 27 trim runs took 95 to 159 CPU-s of ngspice, against the plan's 3 minutes. The
drawn stages' own configurations pass DRC, LVS and their own rows in the same run (SIGNOFF
PASS), the DAC's row is open on the schematic until it is drawn, and silgam ends SIGNOFF
OPEN with every failure on the pending list.

Real-number model
-----------------

The model gives S21 in dB against code, temperature and frequency. Stage 1 alone is on the
code, and its bias current in DAC steps is ``i = CODE_ZERO + code``. Stages 2 and 3, on fixed
currents, are part of the gain at code 31, so at 60 GHz

   S21 = GAIN_TOP_DB + LAW_DB_PER_DECADE log10((CODE_ZERO + code) / (CODE_ZERO + 31))

Each of the three parameters is quadratic in temperature about ``TEMP_FIT_C`` (27 C), with
the coefficients ``TOP_DB_PER_K`` and ``TOP_DB_PER_K2``, ``ZERO_PER_K`` and ``ZERO_PER_K2``,
and ``LAW_PER_K`` and ``LAW_PER_K2``, because the DAC's tracking share makes the law bend
with temperature. The band adds ``SLOPE_DB_PER_GHZ (f - 60 GHz) + CURVE_DB_PER_GHZ2
(f - 60 GHz)^2``. The detector pair and the comparator are one decision on the tone ratio,

   balance = (rf_in + S21) - (ref_in + TARGET_DB) + OFFSET_DB

in dB and dBm, latched into ``high`` on the falling edge of ``clk`` when it is above 0.

The ``model`` bench fits the law at -20, 27 and 85 C at each corner from fresh ``.sp`` runs
of the chain from 57 to 64 GHz at codes 0, 4, 10, 20 and 31, through which each parameter's
quadratic passes exactly, and ``TARGET_DB`` from an ``.ac`` of the detector inputs at code
16. It then runs the model in Icarus and the transistors again at points that the fit did
not use (the other 27 codes at the corner's temperature, and codes 2, 7, 15 and 26 at -20,
3.5, 27, 56 and 85 C), and gives the largest difference at 60 GHz as ``s21_error_db``.

.. list-table::
   :header-rows: 1

   * - Figure of the model bench
     - tt
     - slow_cold
     - fast_hot
   * - ``s21_error_db``, at most 1 dB (model_agreement)
     - 0.061
     - 0.090
     - 0.127
   * - worst check point (code, temperature)
     - 21, 27 C
     - 21, -20 C
     - 7, 3.5 C
   * - ``target_db``, 13.66 to 14.34 dB (balance_gain, own row)
     - 14.03
     - 14.30
     - 13.72
   * - fit error at the fit points, 60 GHz (dB)
     - 0.073
     - 0.087
     - 0.063
   * - ``GAIN_TOP_DB`` (dB), ``TOP_DB_PER_K``, ``TOP_DB_PER_K2``
     - 18.54, -0.0081, -6.0e-5
     - 17.35, -0.0126, -7.8e-5
     - 18.97, -0.0081, 4.5e-6
   * - ``CODE_ZERO`` (steps), ``ZERO_PER_K``, ``ZERO_PER_K2``
     - 38.83, -0.118, 7.0e-4
     - 23.04, -0.088, 5.1e-4
     - 60.19, -0.099, 2.2e-4
   * - ``LAW_DB_PER_DECADE``, ``LAW_PER_K``, ``LAW_PER_K2``
     - 32.26, -0.155, 7.5e-4
     - 20.15, -0.116, 5.1e-4
     - 47.42, -0.167, 4.4e-4
   * - ``SLOPE_DB_PER_GHZ``, ``CURVE_DB_PER_GHZ2``
     - 0.063, -0.0180
     - -0.044, -0.0188
     - 0.131, -0.0124
   * - checks at points outside the fit
     - 43
     - 43
     - 43

The figures are from the model bench in the clean-clone run of ``.ci/run`` at commit 000eaa2.

One slope and curvature for every code leave 0.23 to 0.36 dB between the model and the chain
over the band (``band_error_db``). Only 60 GHz is judged.

.. figure:: model_agreement.png

   S21 at 60 GHz against code, model and transistors at the corner's temperature, from
   ``make model-curves`` (model bench at each corner, stages 1 and 2 extracted).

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
     - 0.474 / 0.085 / 0.042
     - 11
     - 100 %
     - 13.55 to 14.26
   * - slow_cold
     - 0.431 / 0.082 / 0.042
     - 15
     - 100 %
     - 13.77 to 14.51
   * - fast_hot
     - 0.511 / 0.094 / 0.042
     - 9
     - 100 %
     - 13.24 to 14.02

The model has no large-signal term, while the trim bench balances the tone gain, which is
0.24 to 0.62 dB above S21 at the chosen code, so the closed-loop search ends one code lower
(10, 14 and 8). The offset sigma is taken from the offset row's 3 sigma, which misses its own
0.2 dB limit.

.. figure:: model_gain.png

   Gain at the trimmed code against frequency at the corner's temperature, and against
   temperature at 60 GHz, from ``make model-curves`` (model). A code trimmed at 27 C moves by
   0.11 to 0.38 dB over -20 to 85 C at the locked corners (own row drift_held_code, drift
   bench), so a part trimmed at the tester's temperature stays in the window where it is used,
   at the supply at which it was trimmed.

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
     - 0.17 / 0.18 / 0.15 (half of the largest step)
     - sweep (dac_step)
   * - Reference termination (rppd), tap cmim and detector inputs at their corners
     - systematic
     - 0.34
     - 0.03 / 0.30 / 0.28 (balance 14.03 / 14.30 / 13.72)
     - model (target_db, own row balance_gain)
   * - Large-signal gain, the tone gain against the .sp S21 at the trimmed code
     - systematic
     - 0.1
     - 0.56 / 0.24 / 0.62 (tone above S21)
     - trim (gain_db less s21_db)
   * - Settling left at the decision
     - systematic
     - 0.1
     - 0.005 / 0.010 / 0.008
     - trim (settle)
   * - Tester's source match (0.15) and 20 fF more pad at any port
     - systematic
     - 0.4
     - 0.24 / 0.25 / 0.34
     - tester (tester_sensitivity)
   * - Tester's load at ``rf_out`` (0.01)
     - systematic
     - 0.1
     - 0.090 / 0.088 / 0.092
     - tester (tester_load)
   * - Detectors, tap ratio and comparator after the zero, 3 sigma
     - random
     - 0.2
     - 0.26 / 0.27 / 0.32
     - offset (offset)
   * - Sum
     -
     - 1.49
     - 1.36 / 1.34 / 1.81
     -

The figures are from the clean-clone run of ``.ci/run`` at commit 000eaa2, and those of the
load at ``rf_out`` from the run at commit c84cf1e. The third stage makes the tone gain at
-20 dBm 0.24 to 0.62 dB larger than the small-signal S21, where the two-stage chain compressed
by 0.11 to 0.14 dB, so the search balances the tone and leaves S21 that much under the
target. That line is over its allotment at every corner, the offset line by up to 0.12 dB,
and the sum at fast_hot is 0.31 dB over the window. The trimmed S21 still lies inside it at
every corner (s21_trimmed 12.90 to 14.12 dB over 15 samples), because the terms do not all
take their worst sign together. Setting the tap so that the balance sits half a step above
14 dB (review P2) would centre it. The offset bench drives the detectors through the chip's
own tap and reference port, so its line holds the tap and port ratio spread too (the balance
spread alone is 0.042 dB sigma).

The tap reads the voltage at ``rf_out``, so the tester's load moves the balance by about
20 log|1 + gamma|. A load reflection of 0.15 moves it by +1.26 / -1.46 dB at tt (tester
bench, load_rise_db and load_fall_db). The procedure's bound of 0.01 keeps that line inside
the 0.11 dB that the other allotments leave in the window. A move of at most 0.092 dB
shifts the trimmed S21 by at most that and one code step (the largest is 0.294 to 0.363 dB,
dac_step), which keeps the 15 samples above inside 12.5 to 15.5 dB (down to 12.51 dB at
fast_hot).

Operating range
---------------

``make crossings`` runs the stages, sweep, ends, drift and trim benches once at every point of
the operating range: each process corner with its own passives (tt with typical, ss with wcs
resistors, capacitors and HBTs, ff with bcs) at -20, 27 and 85 C and at 1.08, 1.2 and 1.32 V,
and the passive crossings (tt devices with wcs resistors and bcs capacitors and the reverse
at 1.2 V, ss devices with bcs passives at 1.08 V, ff devices with wcs passives at 1.32 V) at
each temperature. ``crossings/make_crossings.py`` writes the configuration from
``signoff/silgam.toml``, with every row held at every point on the nominal devices. The
table gives each point's figures from one ``make crossings`` run on commit 729f1e3 (the trim, sweep and ends benches) and a rerun of the stages and drift benches at every point after the stages bench took its 1 Tohm shunt (commit 000eaa2) (stages 1 and 2 extracted, nominal devices).
The point names give the process, the temperature and the supply (``ss_85_108`` is ss at
85 C and 1.08 V).

.. csv-table::
   :header: "Point", "Trim, dB", "S21 at code, dB", "Range, dB", "Largest step, dB", "Code 0, dB", "Code 31, dB", "Chain mu", "Least stage mu", "Drift, dB", "Peak V_CE, V"

   tt_-20_108, 13.74, 12.74, 9.07, 0.349, 9.33, 18.40, 1.015, 1.004, 0.23, 1.149
   tt_-20_120, 14.05, 13.04, 9.17, 0.354, 9.58, 18.75, 1.015, 1.004, 0.39, 1.272
   tt_-20_132, 14.00, 12.95, 9.25, 0.359, 9.78, 19.03, 1.015, 1.004, 0.52, 1.396
   tt_27_108, 13.93, 13.44, 8.12, 0.328, 10.02, 18.14, 1.015, 1.005, 0.23, 1.109
   tt_27_120, 14.05, 13.49, 8.18, 0.332, 10.33, 18.51, 1.015, 1.005, 0.39, 1.233
   tt_27_132, 13.82, 13.16, 8.23, 0.336, 10.58, 18.81, 1.015, 1.005, 0.52, 1.357
   tt_85_108, 13.97, 13.87, 7.13, 0.300, 10.31, 17.44, 1.015, 1.005, 0.23, 1.100
   tt_85_120, 13.94, 13.76, 7.18, 0.303, 10.67, 17.85, 1.015, 1.005, 0.39, 1.222
   tt_85_132, 14.06, 13.80, 7.23, 0.306, 10.95, 18.17, 1.015, 1.005, 0.52, 1.340
   ss_-20_108, 14.12, 13.87, 8.52, 0.363, 9.21, 17.73, 1.015, 1.006, 0.10, 1.120
   ss_-20_120, 14.24, 13.97, 8.59, 0.369, 9.54, 18.13, 1.015, 1.006, 0.04, 1.244
   ss_-20_132, 14.32, 13.95, 8.64, 0.374, 9.79, 18.43, 1.015, 1.006, 0.25, 1.368
   ss_27_108, 14.19, 14.31, 7.40, 0.339, 9.91, 17.31, 1.015, 1.006, 0.10, 1.104
   ss_27_120, 14.19, 14.24, 7.44, 0.344, 10.29, 17.73, 1.015, 1.006, 0.04, 1.224
   ss_27_132, 14.31, 14.28, 7.47, 0.347, 10.57, 18.04, 1.015, 1.006, 0.25, 1.345
   ss_85_108, 14.15, 14.45, 6.19, 0.300, 10.14, 16.32, 1.015, 1.006, 0.10, 1.108
   ss_85_120, 14.30, 14.53, 6.24, 0.304, 10.55, 16.78, 1.015, 1.006, 0.04, 1.228
   ss_85_132, 14.27, 14.46, 6.27, 0.307, 10.85, 17.12, 1.015, 1.006, 0.25, 1.347
   ff_-20_108, 13.64, 12.20, 9.25, 0.342, 9.53, 18.77, 1.015, 1.003, 0.06, 1.179
   ff_-20_120, 13.56, 12.10, 9.34, 0.346, 9.73, 19.07, 1.015, 1.003, 0.21, 1.302
   ff_-20_132, 13.49, 11.95, 9.43, 0.350, 9.90, 19.33, 1.015, 1.003, 0.35, 1.424
   ff_27_108, 13.65, 12.72, 8.38, 0.314, 9.95, 18.34, 1.015, 1.004, 0.06, 1.133
   ff_27_120, 13.68, 12.70, 8.46, 0.318, 10.21, 18.66, 1.015, 1.004, 0.21, 1.256
   ff_27_132, 13.63, 12.63, 8.52, 0.322, 10.42, 18.95, 1.015, 1.004, 0.35, 1.378
   ff_85_108, 13.65, 13.11, 7.46, 0.288, 10.36, 17.82, 1.015, 1.004, 0.06, 1.099
   ff_85_120, 13.53, 12.91, 7.52, 0.291, 10.67, 18.19, 1.015, 1.004, 0.21, 1.217
   ff_85_132, 13.82, 13.19, 7.57, 0.294, 10.93, 18.50, 1.015, 1.004, 0.35, 1.335
   slow_passives_fast_-20, 12.50, 12.45, 8.35, 0.314, 4.10, 12.45, 1.015, 1.003, 0.88, 1.120
   slow_passives_fast_27, 12.04, 12.09, 7.68, 0.299, 4.40, 12.09, 1.015, 1.004, 0.88, 1.097
   slow_passives_fast_85, 11.46, 11.57, 6.74, 0.280, 4.83, 11.57, 1.015, 1.004, 0.88, 1.099
   fast_passives_slow_-20, 17.40, 15.59, 9.99, 0.406, 15.59, 25.58, 1.015, 1.005, 0.91, 1.538
   fast_passives_slow_27, 17.46, 16.31, 8.86, 0.372, 16.31, 25.17, 1.015, 1.006, 0.91, 1.479
   fast_passives_slow_85, 17.17, 16.51, 7.82, 0.335, 16.51, 24.33, 1.015, 1.006, 0.91, 1.399
   typical_res_fast_cap_slow_-20, 13.34, 12.19, 8.83, 0.325, 9.33, 18.16, 1.015, 1.005, 0.04, 1.280
   typical_res_fast_cap_slow_27, 13.57, 12.94, 8.08, 0.304, 9.68, 17.76, 1.015, 1.005, 0.04, 1.242
   typical_res_fast_cap_slow_85, 13.58, 13.29, 7.17, 0.282, 10.08, 17.26, 1.015, 1.006, 0.04, 1.220
   typical_res_slow_cap_fast_-20, 14.23, 13.44, 9.13, 0.383, 9.82, 18.95, 1.015, 1.004, 0.24, 1.256
   typical_res_slow_cap_fast_27, 14.21, 13.81, 8.04, 0.351, 10.56, 18.60, 1.015, 1.004, 0.24, 1.220
   typical_res_slow_cap_fast_85, 14.26, 14.18, 6.98, 0.314, 10.81, 17.79, 1.015, 1.005, 0.24, 1.227

Over the 27 points of the process corners with their own passives every binding row holds
except one. The trimmed tone gain lies from 13.49 dB (ff, -20 C, 1.32 V) to 14.32 dB (ss,
-20 C, 1.32 V), every search takes 11 cycles, the range is 6.19 dB (ss, 85 C, 1.08 V) to
9.43 dB with steps of 0.116 to 0.375 dB, code 0 is at most 10.95 dB and code 31 at least
16.32 dB, the chain's k is at least 9.71 and its mu 1.015, each stage alone keeps mu of at
least 1.016, 1.036 and 1.003, S11 is at most -8.28 dB, peak V_CE at most 1.424 V, the gain
error at the decision at most 0.031 dB, and the drift of a held code at most 0.52 dB. The
S21 at the trimmed code falls to 11.95 to 12.21 dB with fast devices at -20 C, under the
12.5 dB edge, because the search balances a tone gain 1.5 dB above S21 there (own row
s21_trimmed_cold_fast, pending).

The passive crossings keep every stage stable. Typical devices with either resistor and
capacitor crossing trim inside the window at every temperature, but with bcs resistors and
wcs capacitors at -20 C their S21 at the trimmed code is 12.21 dB for the same cause. Slow
devices with bcs passives and fast devices with wcs passives leave the range: the search
ends at code 31 with 11.46 to 12.50 dB, or at code 0 with 17.17 to 17.46 dB, because the
DAC's tracking share and the mirrors' rsil follow the resistor corner, which these crossings
set against the device corner. They stand in ``signoff/pending`` with that analysis. The
blocks run took 109 CPU-minutes (33 minutes on four jobs), and the rerun of the stages and
drift benches about 7. Both were run as the ``signoff sim`` command that ``make crossings``
gives, from the corner list that ``crossings/make_crossings.py`` prints.

Layout
------

Stages 1 and 2 are drawn from the kit's PCells by short KLayout scripts (``layout/CELL.py``,
``make layout``), pass the kit's DRC and LVS, and are simulated in every bench from their
capacitance extraction with their emitter return beside them. Stage 3 and the bias DAC are
not drawn yet and are simulated from their schematics. The inductors, the detector pair, the
comparator, the tap, the reference port and the DC blocks are not drawn, and Magic extracts
no inductance.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area (um2)
     - Extracted wiring
     - Emitter return
     - Own row, tt / slow_cold / fast_hot
   * - stage1_core
     - 12,352
     - 136 fF
     - 0.32 pH, 0.49 ohm
     - stage mu 1.022 / 1.026 / 1.019
   * - stage2_core
     - 1,719
     - 35 fF
     - 0.27 pH, 0.33 ohm
     - stage mu 1.056 / 1.064 / 1.048

.. image:: layout_stage1_core.png

.. image:: layout_stage2_core.png

Each RF emitter drops through its own via stack into Metal3 and Metal4 ribs that run to a
rail under the array, and the ``vss`` pin covers that rail. The ribs, the rail and their
vias are described once in ``layout/emitter_mesh.py``, which the layout scripts draw and
``tools/emitter_return.py`` reads, so the return that every bench carries is the one drawn.
The base buses run on Metal1 under the ribs. Stage 1 is an RF row of four Nx=1 HBTs with the
mirror row above on the same centroid and the feedback capacitor between the collector and
base buses. Its thermal lead is now the spread capacitance of a 52 kohm ``xrm`` on the
mirror bases, with two 12 um capacitors holding the base feed to the bias pin at 60 GHz,
which shrank the cell from 20,602 um2. The lead follows the capacitance on the mirror bases
closely, so any redraw of that wiring needs the settle rows run again. Stage 2 has six Nx=1
HBTs abutted on their substrate rings with the mirror pair below the array, and grew by 9.6 um
for its longer ``xrm``.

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
     - DAC bit 2 of ``out1`` given the weight of bit 1 in the generator's bit table
     - dac_monotonic of bias_dac (on the schematic until the DAC is drawn)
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
   stages 1 and 2 extracted). The gain at codes 0, 16 and 31 is 10.33, 15.18 and 18.51 dB at
   tt, 9.21, 14.43 and 17.73 dB at slow_cold, and 10.93, 15.27 and 18.50 dB at fast_hot.

.. figure:: sparameters_code16.png

   S-parameters at code 16 at tt from 1 to 120 GHz (sweep bench, stages 1 and 2 extracted).
   At 60 GHz S11 is -14.8 dB and S22 -27.3 dB.

.. figure:: s21_band_code16.png

   S21 at code 16 over the band at the three corners (sweep bench, stages 1 and 2
   extracted). It is 14.85 / 15.10 dB at 57 / 64 GHz at tt, 14.36 / 13.99 dB at slow_cold and
   14.80 / 15.52 dB at fast_hot, and S11 at 60 GHz is -14.8, -19.2 and -11.9 dB.

.. figure:: noise_figure_code16.png

   Noise figure at code 16 from 50 to 70 GHz at the three corners, referred to a source at
   290 K (``benches/noise_curve.sp``, stages 1 and 2 extracted; the noise bench's own 60 GHz
   figure is the same). It is 8.82, 8.56 and 8.32 dB at 57, 60 and 64 GHz at tt, 8.20, 7.97
   and 7.78 dB at slow_cold, and 9.76, 9.47 and 9.17 dB at fast_hot. Stage 1, the coded
   stage, runs at 0.1 to 0.7 mA with a gain under 0 dB, so stage 2's noise adds fully.

All four curves are drawn by ``make plots`` (``doc/plots.py``), which runs the sweep, noise
and noise curve benches through ``doc/curves.toml``. The noise figure is an estimate from
ngspice's small-signal ``.noise`` with the code held and the clock stopped, because ngspice
has no periodic noise analysis. It leaves out whatever the clocked comparator couples back
through the tap while the clock runs.
