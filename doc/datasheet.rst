Silgam datasheet
================

Silgam is a two-stage 60 GHz amplifier on IHP SG13G2 whose gain is trimmed on chip to
14 dB. Both stages are common-emitter npn13G2 cores, each wrapped in a feedback capacitor and
lumped base and collector inductors that bring it close to its maximum achievable gain,
Gmax. A 5-bit current DAC sets the bias of both stages. A capacitive tap at the output and a
reference port terminated in 50 ohm feed a matched pair of HBT detectors, and a StrongARM
comparator tells the successive-approximation logic whether the output is above the
reference. After the search the code stays on its pins.

Every figure in this datasheet comes from ngspice simulation of the schematic, with
estimated wire loads; no block is drawn yet. Each figure names the sign-off bench that made
it.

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
   bench, hold_drift at most 0.018 dB at 3 sigma of 10 samples at the three corners,
   schematic).
#. Raise ``start`` at least 1 ns after the tone and keep it high. The search runs MSB first,
   two clock cycles a bit, and ``done`` rises 11 clock cycles after the first rising edge
   that sees ``start``.
#. Read ``code[4:0]``, or leave it on its pins. The tone can be removed.

A new trim needs a new reset, because the zero is taken only after reset.

Performance
-----------

The figures below are from the schematic at the three sign-off corners (tt: 1.2 V, 27 C;
slow_cold: 1.08 V, -20 C, slow devices and passives; fast_hot: 1.32 V, 85 C, fast devices and
passives), each from ``signoff sim signoff/silgam.toml BENCH --corner CORNER``. Limits are
the specification's, and the project's own rows are marked.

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
     - 14.05
     - 14.10
     - 14.00
     - trim
   * - S21 at 60 GHz at the trimmed code
     - 5 mismatch samples
     - 12.5 to 15.5 dB
     - 13.99 to 14.53
     - 14.05 to 14.55
     - 14.00 to 14.50
     - trim
   * - Trimmed code
     - nominal devices
     -
     - 11
     - 19
     - 9
     - trim
   * - Search length
     - clock cycles from ``start`` to ``done``
     - at most 16
     - 11
     - 11
     - 11
     - trim
   * - S11
     - 57 to 64 GHz, trimmed code
     - at most -7 dB
     - -17.7
     - -11.9
     - -15.2
     - trim
   * - DC power
     - trimmed code, from the transient
     - at most 32 mW at tt
     - 15.5
     - 13.9
     - 17.9
     - trim
   * - Peak V_CE
     - 1.32 V supply, over the whole search
     - at most 1.55 V
     - 1.379
     - 1.378
     - 1.372
     - trim
   * - Gain range over the 32 codes
     - S21 at 60 GHz before trim
     - at least 6 dB
     - 5.64
     - 4.80
     - 6.88
     - sweep
   * - Largest and smallest gain step
     - S21 at 60 GHz before trim
     - 0 to 0.5 dB
     - 0.069 to 0.397
     - 0.062 to 0.340
     - 0.083 to 0.465
     - sweep
   * - Least Rollett k and mu
     - 1 to 200 GHz, every code
     - above 1
     - 3.31, 1.079
     - 3.19, 1.091
     - 3.26, 1.067
     - sweep
   * - Noise figure
     - 60 GHz, .noise estimate
     - at most 7 dB (stretch)
     - 6.24
     - 6.35
     - 6.33
     - noise
   * - Bias error at 1 us after power-up
     - supply and ``iref`` ramped in 100 ns
     - at most 2 %
     - 3.4e-5
     - 7.5e-5
     - 3.9e-4
     - startup
   * - Detector and comparator offset (own row)
     - after zero, 3 sigma of 10 samples
     - -0.2 to 0.2 dB
     - -0.186
     - -0.239
     - -0.191
     - offset
   * - Drift of the stored zero (own row)
     - over 2 us, mean plus 3 sigma of 10 samples
     - at most 0.05 dB
     - 0.014
     - 0.060
     - 0.834
     - offset
   * - Gain error at the decision (own row)
     - code step 16 to 8
     - at most 0.1 dB
     - 0.149
     - 0.112
     - 0.210
     - trim

At the crossings that the corners miss, the tone gain after trim is 14.06 dB with fast devices
at -20 C (peak V_CE 1.465 V) and 12.80 dB with slow devices at 85 C, where the search ends
at code 31. The gain range and the gain-error rows are not met yet, the offset row is missed at
slow_cold and the hold drift at slow_cold and fast_hot; they are listed with their figures in
``signoff/pending``.

Curves
------

.. figure:: gain_against_code.png

   S21 at 60 GHz against code before trim, at the three sign-off corners, from
   ``doc/plots.py`` (sweep bench, schematic).

.. figure:: sparameters_code16.png

   S-parameters at code 16 at the typical corner, from ``doc/plots.py`` (sweep bench,
   schematic).
