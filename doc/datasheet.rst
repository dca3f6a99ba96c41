Silgam datasheet
================

Silgam is a two-stage 60 GHz amplifier on IHP SG13G2 whose gain is trimmed on chip to
14 dB. Both stages are common-emitter npn13G2 cores, each wrapped in a feedback capacitor and
lumped base and collector inductors that bring it close to its maximum achievable gain,
Gmax. A 5-bit current DAC sets the bias of both stages. A capacitive tap at the output and a
reference port terminated in 50 ohm feed a matched pair of HBT detectors, and a StrongARM
comparator tells the successive-approximation logic whether the output is above the
reference. After the search the code stays on its pins.

Every figure in this datasheet comes from ngspice simulation. The core (both gain stages
and the bias DAC) is drawn, and the section on layout gives the figures of the whole chip
with the core's capacitance extraction. The performance table, the trim budget and the
crossings were run on the schematic with estimated wire loads before the core was drawn,
and say so. Each figure names the sign-off bench that made it.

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
     - out
     - comparator decision, output above the reference
   * - ``done``
     - out
     - search finished

Trim procedure
--------------

The tester runs these steps at the temperature and supply of use.

#. Apply ``vdd`` and the 50 uA reference current with ``rst_n`` low and both tone outputs
   off, and wait at least 1 us for the bias to start (the start-up bench holds the stage
   currents within 2 % of their final values at 1 us).
#. Apply the 250 MHz clock and release ``rst_n`` after at least one clock cycle. The logic sets the code
   to 0 and holds ``zero`` high for 12 cycles, while the detector pair stores its offsets.
#. Wait until ``zero`` is low (48 ns after the release). The tone must still be off.
#. Apply the -20 dBm 60 GHz tone to ``rf_in`` and ``ref_in`` together, each through 50 ohm
   with a source reflection of at most 0.15 and a probe pad of about 20 fF at each port. The
   stored zero holds for 2 us from the end of the zero to the end of the search (offset
   bench, hold_drift at most 0.007 dB at 3 sigma of 10 samples at the three corners,
   schematic).
#. Raise ``start`` at least 1 ns after the tone and keep it high. The search runs MSB first,
   two clock cycles a bit, and ``done`` rises 11 clock cycles after the first rising edge
   that sees ``start``.
#. Read ``code[4:0]``, or leave it on its pins. The tone can be removed.

A new trim needs a new reset, because the zero is taken only after reset.

Performance
-----------

The figures below are from the schematic with estimated wire loads, before the core was
drawn, at the three sign-off corners (tt: 1.2 V, 27 C; slow_cold: 1.08 V, -20 C, slow devices
and passives; fast_hot: 1.32 V, 85 C, fast devices and passives). They come from one run of
``signoff sim signoff/silgam.toml trim ends stages noise startup tester sweep --corner
tt,slow_cold,fast_hot`` and one of the offset bench at the same corners with 10 samples, on
the revision before the layout. The same rows with the drawn core are in the section on
layout below. Limits are the
specification's, and the project's own rows are marked.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - Limit
     - tt
     - slow_cold
     - fast_hot
     - Bench
   * - Tone gain after trim
     - -20 dBm at 60 GHz
     - 12.5 to 15.5 dB
     - 14.02
     - 14.24
     - 13.65
     - trim
   * - S21 at 60 GHz at the trimmed code
     - 5 mismatch samples
     - 12.5 to 15.5 dB
     - 13.91 to 14.06
     - 14.09 to 14.37
     - 13.55 to 13.94
     - trim
   * - Trimmed code
     - nominal devices
     - 
     - 12
     - 24
     - 7
     - trim
   * - Search length
     - clock cycles from ``start`` to ``done``, 5 samples
     - at most 16
     - 11
     - 11
     - 11
     - trim
   * - S11
     - 57 to 64 GHz, trimmed code
     - at most -7 dB
     - -15.5
     - -10.6
     - -17.0
     - trim
   * - DC power
     - trimmed code, from the transient
     - at most 32 mW at tt
     - 19.3
     - 18.3
     - 21.1
     - trim
   * - Peak V_CE
     - 1.32 V supply, over the whole search
     - at most 1.55 V
     - 1.396
     - 1.393
     - 1.397
     - trim
   * - Gain error at the decision (own row)
     - code step 16 to 8
     - at most 0.1 dB
     - 0.002
     - 0.028
     - 0.077
     - trim
   * - Gain range over the 32 codes
     - S21 at 60 GHz before trim
     - at least 6 dB
     - 6.24
     - 6.15
     - 6.53
     - sweep
   * - Largest and smallest gain step
     - S21 at 60 GHz before trim
     - 0 to 0.5 dB
     - 0.061 to 0.485
     - 0.061 to 0.492
     - 0.060 to 0.488
     - sweep
   * - Least Rollett k and mu
     - 1 to 200 GHz, every code
     - above 1
     - 3.81, 1.022
     - 3.55, 1.022
     - 3.86, 1.022
     - sweep
   * - Least mu of stage 1 and stage 2 alone
     - codes 0 and 31
     - above 1
     - 1.021, 1.056
     - 1.024, 1.064
     - 1.018, 1.048
     - stages
   * - S21 at code 0 (own row)
     - mean plus 3 sigma, 10 samples
     - at most 13 dB
     - 10.89
     - 9.47
     - 11.75
     - ends
   * - S21 at code 31 (own row)
     - mean less 3 sigma, 10 samples
     - at least 15 dB
     - 16.17
     - 14.71 (missed)
     - 17.26
     - ends
   * - Noise figure
     - 60 GHz, .noise estimate
     - at most 7 dB
     - 6.44
     - 6.57
     - 6.50
     - noise
   * - Bias error at 1 us after power-up
     - supply and ``iref`` ramped in 100 ns
     - at most 2 %
     - 0.058
     - 0.063
     - 0.117
     - startup
   * - Detector balance against the tester (own row)
     - source reflection 0.15 or 20 fF more pad at any port
     - at most 0.4 dB
     - 0.19
     - 0.24
     - 0.15
     - tester
   * - Spread of the detector balance (own row)
     - sigma of 30 samples
     - at most 0.083 dB
     - 0.054
     - 0.055
     - 0.054
     - balance (tester bench in that run)
   * - Detector, tap and comparator offset (own row)
     - mean -/+ 3 sigma of 10 samples
     - -0.2 to 0.2 dB
     - -0.259 / +0.263 (missed)
     - -0.214 / +0.282 (missed)
     - -0.313 / +0.245 (missed)
     - offset
   * - Drift of the stored zero (own row)
     - over 2 us, mean plus 3 sigma of 10 samples
     - at most 0.05 dB
     - 0.006
     - 0.005
     - 0.007
     - offset

At the crossings that ``at`` reaches on the locked corners (same run), fast devices at
-20 C trim to 13.34 dB at code 2 with a peak V_CE of 1.477 V, S21 at code 16 of 17.86 dB
against the own row's 17 dB (missed), and a gain error at the decision of 0.265 dB (own row
settle_cold_fast, missed). Slow devices at 85 C end the search at code 31 with 12.46 to
12.59 dB over 5 samples (own row function_hot_slow, two samples below 12.5 dB, missed), and
S21 at code 31 is 12.39 dB at 3 sigma there (own row code31_gain_hot_slow, missed). At 1.32 V
the search ends at 13.93 dB (code 10) at tt and 14.18 dB (code 17) at slow_cold. The
compression, tone gain less S21 at the same code, is 0.13 to 0.18 dB. Every unmet row is
listed with its figure and its attempts in ``signoff/pending`` and ``doc/failures.rst``.

Trim budget
-----------

The trim lands within the window when the terms below, systematic ones added and random ones
at 3 sigma, stay inside 1.5 dB of 14 dB. Each line gives its allotment and what its run
gives on the schematic at the three corners.

.. list-table::
   :header-rows: 1

   * - Term
     - Kind
     - Allotted, dB
     - Now, dB
     - Run
   * - Quantisation, one-sided search
     - systematic
     - 0.25
     - 0.25 (half of the largest step, 0.49)
     - sweep (dac_step)
   * - Reference termination (rppd), tap cmim and detector inputs at their corners
     - systematic
     - 0.34
     - balance 14.02 / 14.30 / 13.71
     - tester (balance_db, nominal)
   * - Compression against the .sp S21
     - systematic
     - 0.1
     - 0.13 to 0.18
     - trim (gain_db less s21_db)
   * - Settling left at the decision
     - systematic
     - 0.1
     - 0.002 / 0.028 / 0.077
     - trim (settle)
   * - Tester's source match (0.15) and 20 fF more pad at any port
     - systematic
     - 0.4
     - 0.19 / 0.24 / 0.15
     - tester (tester_sensitivity)
   * - Detectors, tap ratio and comparator after the zero, 3 sigma
     - random
     - 0.2
     - 0.26 / 0.28 / 0.31
     - offset (offset)
   * - Sum
     -
     - 1.39
     - 1.23 at slow_cold and at fast_hot
     -

The offset bench drives the detectors through the chip's own tap and reference port, so its
line holds the tap and port ratio spread too (the balance spread alone is 0.054 dB sigma), and the 0.2 dB allotment is not met yet.

Crossings
---------

The block benches were run once at six crossings of process, supply, temperature and
passives that the locked corners miss, from ``make crossings`` (configuration
``crossings/silgam_crossings.toml``, outside CI, schematic, nominal devices, and two
mismatch samples for the offset bench). Each crossing also ran at -20 C and at 1.32 V where
an own row asks for it. The trim, sweep, stages, noise and tester figures come from one
``signoff sim`` run of those benches at all six crossings, and the offset figures from one
of the offset bench, on this revision.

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
     - 14.18 (17)
     - 5.59, 0.462
     - 1.024
     - 6.51
     - 0.055
     - 0.25
     - 0.04 to 0.12
   * - ff, 1.08 V, 85 C, bcs passives
     - 13.70 (10)
     - 6.95, 0.500
     - 1.018 (1.015)
     - 6.55
     - 0.079
     - 0.15
     - -0.06 to 0.09
   * - ss, 1.08 V, -20 C, bcs passives
     - 12.29 (31)
     - 6.29, 0.451
     - 1.015
     - 7.67
     - 0.033
     - 0.13
     - 0.07 to 0.11
   * - ff, 1.32 V, 85 C, wcs passives
     - 13.99 (0); 15.46 (0) at -20 C
     - 5.77, 0.529
     - 1.008 (0.929)
     - 5.52
     - 0.037
     - 0.29
     - -0.04 to 0.00
   * - tt, 1.2 V, 27 C, bcs res, wcs cap
     - 13.57 (11)
     - 6.50, 0.480
     - 1.023 (1.021)
     - 6.47
     - 0.043
     - 0.24
     - 0.02 to 0.10
   * - tt, 1.2 V, 27 C, wcs res, bcs cap
     - 14.42 (15)
     - 5.93, 0.484
     - 1.019 (1.017)
     - 6.50
     - 0.052
     - 0.18
     - 0.02 to 0.02

The crossings find five faults, which are not mended yet and stand in ``signoff/pending``.
Slow devices with a high supply lose range (5.59 dB), and fast devices with a low supply
have a first step of 0.5001 dB; both are own rows now (dac_range_cold_high and
dac_step_hot_low). Fast devices with slow passives end the search at code 0, their stages
alone have mu of 0.948 and 0.929 at -20 C (the whole chain keeps 1.022), and the range
and step miss there. Slow devices with fast passives end the search at code 31 with
12.29 dB, and their noise figure is 7.67 dB. Resistors and capacitors at opposite corners
leave 5.93 dB of range. The search took 11 cycles and the zero held (drift at most
0.010 dB) at every crossing.

Layout
------

Both gain stages and the bias DAC are drawn from the kit's PCells by short KLayout scripts
(``layout/CELL.py``, ``make layout``), pass the kit's DRC and LVS, and are simulated in every
bench from their capacitance extraction. The DAC's extraction is Magic's with the fingers of
each MOS array joined again (``make pex``), because Magic writes each finger as its own
device. The inductors, the detector pair, the comparator, the tap, the reference port and the
DC blocks are not drawn.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area (um2)
     - Extracted wiring
     - Own row, tt / slow_cold / fast_hot
   * - stage1_core
     - 20,602
     - 237 fF
     - stage mu 1.023 / 1.026 / 1.020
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
With the drawn core, the clean-clone run of ``.ci/run`` gives these figures (tt /
slow_cold / fast_hot; the full table is in the README):

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Extracted core
   * - S21 after trim (function)
     - 12.5 to 15.5 dB
     - 14.02 / 14.21 / 13.60
   * - S21 at the chosen code, 5 samples
     - 12.5 to 15.5 dB
     - 13.69 to 14.37 over the 15 samples
   * - Largest S11, 57 to 64 GHz
     - at most -7 dB
     - -14.6 / -11.0 / -15.6
   * - DAC range and largest step
     - at least 6 dB, at most 0.5 dB
     - 6.42 / 6.27 / 6.79 dB, 0.485 / 0.488 / 0.494 dB
   * - Least k and mu, 1 to 200 GHz
     - above 1
     - k 3.52, mu 1.022
   * - Code 31, mean less 3 sigma (own row)
     - at least 15 dB
     - 15.71 / 14.25 (missed) / 16.78
   * - Settling at the decision (own row)
     - at most 0.1 dB
     - 0.023 / 0.055 / 0.064
   * - Tester sensitivity (own row)
     - at most 0.4 dB
     - 0.32 / 0.37 / 0.28
   * - DC power at the trimmed code
     - at most 32 mW
     - 20.3 mW at tt

The trimmed code is 15 at tt, 29 at slow_cold and 9 at fast_hot. At slow devices and 85 C
the search ends at code 31 with 12.21 to 12.29 dB over 5 samples (function_hot_slow,
missed). The tester's source match moves the trim more than on the schematic (0.37 dB
against 0.24 dB at slow_cold, tester bench), which has not been traced to its cause yet.

Curves
------

.. figure:: gain_against_code.png

   S21 at 60 GHz against code before trim, at the three sign-off corners, from
   ``doc/plots.py`` (sweep bench, schematic).

.. figure:: sparameters_code16.png

   S-parameters at code 16 at the typical corner, from ``doc/plots.py`` (sweep bench,
   schematic).
