Silgam datasheet
================

Silgam is a two-stage 60 GHz amplifier on IHP SG13G2 whose gain is trimmed on chip to
14 dB. Both stages are common-emitter npn13G2 cores, each wrapped in a feedback capacitor and
lumped base and collector inductors that bring it close to its maximum achievable gain,
Gmax. A 5-bit current DAC sets the bias of both stages. A capacitive tap at the output and a
capacitive divider at a reference port feed a matched pair of HBT detectors, and a StrongARM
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
     - reference port for the trim; a capacitive load with a DC return, not a 50 ohm
       termination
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
#. Apply the -20 dBm 60 GHz tone to ``rf_in`` and ``ref_in`` together, each through 50 ohm.
   The stored zero holds for at least 2 us, so the tone and ``start`` must both follow
   within that time.
#. Raise ``start`` at least 1 ns after the tone and keep it high. The search runs MSB first,
   two clock cycles a bit, and ``done`` rises 11 clock cycles after the first rising edge
   that sees ``start``.
#. Read ``code[4:0]``, or leave it on its pins. The tone can be removed.

A new trim needs a new reset, because the zero is taken only after reset.

Performance
-----------

DATASHEET_TABLE

Curves
------

.. figure:: gain_against_code.png

   S21 at 60 GHz against code before trim, at the three sign-off corners, from
   ``doc/plots.py`` (sweep bench, schematic).

.. figure:: sparameters_code16.png

   S-parameters at code 16 at the typical corner, from ``doc/plots.py`` (sweep bench,
   schematic).
