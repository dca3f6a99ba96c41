Design review
=============

The plan was reviewed twice before design work, by reviewers who had only the requirements
and the plan and who worked concrete cases through it by hand. Nothing was simulated in
either review. Each case that held is listed below with its severity, the fix (or the reason
for none), the test or run that covers it and what that run gave. The column "Figure now"
of the first two reviews is from the clean-clone run of ``.ci/run`` at commit a84122e, on
the two-stage design with both stages and the DAC simulated from their extraction (the
offset bench is schematic), at tt, slow_cold and fast_hot in that order where three are
given. The reviews of the drawn core and of the plan for the third stage, at the end, give
the three-stage design's figures, and the README has its full table.

Severity is *blocking* where a binding row would be missed and *degrading* where margin is
lost.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 18 18

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Figure now
   * - R1
     - Stage 2 alone moves its gain by under 2 dB over its current range, against 6 dB of DAC
       range.
     - blocking
     - Both stages follow the DAC. Stage 1 runs at low current density, where its gain is
       steep in current, and carries most of the range. I0/Iu of each output is chosen from
       the swept gain-against-current law.
     - ``sweep`` (dac_range, dac_step, dac_monotonic), ``ends``
     - dac_range 6.42 / 6.27 / 6.79 dB; dac_step at most 0.494 dB
   * - R2
     - The kit draws every npn13G2 area with a 10 % sigma, so a plain detector pair is about
       2 dB apart at one sigma.
     - blocking
     - Each detector's current is set by an emitter rppd (bypassed at 60 GHz), so it barely
       depends on the area, and the pair's DC difference and the preamplifier's offset are
       stored on series capacitors while ``zero`` is high.
     - ``offset`` (own row, 0.2 dB at 3 sigma), ``trim`` (s21_trimmed with 5 samples)
     - offset -0.256 / +0.262, -0.214 / +0.280 and -0.320 / +0.244 dB at 3 sigma, missed and pending; s21_trimmed 13.47 to 14.34 dB over 15 samples
   * - R3
     - rsil's temperature coefficient and spread move a 50 ohm reference termination from
       -1.44 dB (bcs, -20 C) to +1.20 dB (wcs, 85 C).
     - blocking at the crossings
     - Replaced by the second review's fix (case 3). The tap is two cmim, and the reference
       port is a cmim divider of the same kind with high-value rppd DC returns and no 50 ohm
       termination.
     - ``trim`` own rows function_cold_fast and function_hot_slow
     - function_cold_fast 13.47 dB; function_hot_slow 12.21 to 12.30 dB at code 31, missed and pending
   * - R4
     - A series rppd and cmim from base to ground costs about 1.9 dB at 60 GHz and does
       little at 1 GHz.
     - degrading
     - Damping that falls with frequency, and no shunt from base to ground.
     - ``stages`` (stage1_stability, stage2_stability), ``sweep`` (stability_k, stability_mu)
     - stage mu at least 1.020 and 1.048, chain k at least 3.52 and mu at least 1.022; at fast and -20 C k 2.96, mu 1.022 and stage mu 1.016 and 1.036
   * - R5
     - Near k = 1 the collector of stage 2 sees a conjugate load far from 50 ohm, and peak
       V_CE reaches 1.66 V.
     - blocking
     - Stage 2 is designed from its load line, its collector sits below vdd through the feed
       resistor, code 16 is held to 17.0 dB at fast, -20 C, and V_CE is measured at the
       device pins of every HBT over the whole search.
     - ``trim`` (vce_peak, own row vce_peak_cold_fast), ``ends`` (own row
       code16_gain_cold_fast)
     - vce_peak at most 1.387 V; vce_peak_cold_fast 1.460 V; code16_gain_cold_fast 17.17 dB, missed and pending
   * - R6
     - At 3 mA of stage 2 bias the large-signal gain at -20 dBm in differs from the .sp S21
       by 1 to 1.5 dB.
     - blocking
     - Stage 2's current at the lowest code that a search can reach is at least 2.5 times
       its peak signal current.
     - ``trim`` (gain_db against s21_db at each corner)
     - gain_db less s21_db is -0.14 / -0.11 / -0.11 dB
   * - R7
     - The trim budget summed to 1.71 to 1.79 dB against a 1.5 dB window.
     - degrading
     - Re-summed to 1.25 dB with the zeroed pair, a 0.2 dB offset row and a settling line.
     - ``offset``, ``trim`` (settle_db, s21_trimmed)
     - settle 0.022 / 0.054 / 0.064 dB; offset as in R2
   * - R8
     - The comparator fired 4 ns after the code change, before bias and detectors settled.
     - degrading
     - The comparator evaluates while ``clk`` is low in the second cycle of a bit, 6 ns after
       the change, and the logic takes the held decision at the next rising edge.
     - ``trim`` (settle_db on the step 16 to 8)
     - settle 0.022 / 0.054 / 0.064 dB; settle_cold_fast 0.244 dB at fast and -20 C, missed and pending (doc/failures.rst)

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 18 18

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Figure now
   * - 1
     - With ``zero`` held until ``start``, a tone applied during the zero is cancelled by it,
       and the search returns to the code held before ``start``.
     - blocking
     - ``zero`` ends on its own, 12 clock cycles after reset, with the tone still off. The
       tester applies the tone after that and then raises ``start``. The auto-zero holds on
       capacitors at MOS gates, and the longest wait it supports is stated in the datasheet.
     - ``trim`` (sequence as in the datasheet), ``offset`` (own row hold_drift over 2 us)
     - with the zero ended before the tone, trim ends at 14.02 / 14.21 / 13.60 dB; hold_drift at 3 sigma 0.006 / 0.005 / 0.007 dB
   * - 2
     - Mirror mismatch of 14 % shifts the end-code gains by about 3 dB at 3 sigma, so the
       search can end at code 0 or code 31 outside the window.
     - blocking
     - RF and mirror devices are built from several separate instances, and the end-code
       limits are own rows at 3 sigma of a mismatch run.
     - ``ends`` (own rows code0_gain and code31_gain, 10 samples, 3 sigma)
     - code0_gain 10.21 / 8.87 / 11.01 dB; code31_gain 15.68 / 14.23 / 16.76 dB, missed at slow_cold and pending
   * - 3
     - A tap with an rsil segment that tracks the termination depends on the absolute cmim
       value, and leaves 0.7 dB at wcs and 85 C with the cmim 10 % high.
     - blocking at the crossings
     - The tap is two cmim, and the reference port is a cmim divider with high-value rppd
       DC returns instead of a 50 ohm termination. Both ratios are cmim ratios, the port
       voltage is set by the tester's 50 ohm against the divider's capacitance, and rsil no
       longer enters.
     - ``trim`` own crossing rows. The run with res and cap at opposite corners is not made
       yet and stands in the pending list.
     - function 14.02 / 14.21 / 13.60 dB; function_cold_fast 13.47 dB; function_hot_slow 12.21 to 12.30 dB, missed and pending
   * - 4
     - No stability row runs at fast transistors and -20 C, the highest-gain condition.
     - blocking
     - Own rows for k_min, mu_min, mu1_min and mu2_min at fast_hot with the temperature set
       to -20 C.
     - ``sweep`` and ``stages`` own rows
     - stability_k_cold_fast 2.96, stability_mu_cold_fast 1.022, stage 1 and 2 mu 1.016 and 1.036
   * - 5
     - A collector-to-base zero leaves 14 % of the area error at slow_cold, about 0.6 dB.
     - blocking
     - No collector-to-base zero is used. The detector currents are set by degeneration and
       the outputs are auto-zeroed (see R2).
     - ``offset`` at slow_cold
     - offset as in R2, missed at every corner and pending

Review of the first cut
-----------------------

The landed netlists, benches and notes of the first cut were read once more, and five faults
held. Each is mended below, and each line gives the run or test that shows the case and what
it gives now (schematic).

D1, reference port
~~~~~~~~~~~~~~~~~~

``ref_in`` was a cmim divider with rppd returns, about 15 - j195 ohm at 60 GHz, so the
reference followed the tester's source match and pad (*blocking*). It is now 55 ohm of rppd
with a 200 pH ``ind_q12`` that tunes out the pad, detector B and wiring, and detector B
reads the port directly (``top/sense.sp``). The own ``tester`` bench moves the source
reflection to 0.15 at four phases at each input and adds 20 fF at each RF port. Its largest
move of the detector balance fell from 1.55 dB to 0.19 / 0.21 / 0.16 dB at tt / slow_cold /
fast_hot, against the 0.4 dB line of the trim budget (own row tester_sensitivity), after
the pads at ``rf_in`` and ``rf_out`` were tuned out as well. A load reflection of 0.15 at
``rf_out`` moves the balance by +1.26 / -1.46 dB (tester bench, tt, extracted, run at
c84cf1e), so the trim procedure bounds that load at 0.01 (own row tester_load). rppd moves
the reference by -0.38 to +0.34 dB at the resistor corners and temperature ends, a
systematic line of the re-summed budget in the datasheet.

D2, slow and hot
~~~~~~~~~~~~~~~~

At slow devices and 85 C the search ended at code 31 with 12.80 dB and the row had no
mismatch (*degrading*). ``function_hot_slow`` now has 5 mismatch samples, and the own row
``code31_gain_hot_slow`` holds S21 at code 31 there (10 samples, mean less 3 sigma). The top
of the range was not raised enough: the DAC law's attempts 3 and 4 (a PTAT line for stage 1,
then each I0 split between the fixed and the PTAT line) met dac_range at every corner, but
the chain's gain at slow and 85 C peaks near 13.4 dB whatever the current, and the losses
that D4, D5, the pads and the larger tap added came off it. The search there ends at code 31
with 12.46 to 12.59 dB over 5 samples and code31_gain_hot_slow is 12.39 dB, both missed and
in ``signoff/pending``. The fault is not mended. The npn13G2's unilateral gain at 60 GHz
peaks 6.2 dB lower at slow devices and 85 C than at fast devices and -20 C, so a stage that
stays stable at the fast and cold end gives about 3 dB less at the slow and hot end, and
the chain peaks at 13.2 dB there over every pair of stage currents. Three attempts to raise
the stages' gain took the stage mu at fast and -20 C down to 0.60 to 0.94 or lost gain,
and an exponential DAC law (attempt 5 of that law) was degenerated by the RF devices' own
resistance (``doc/failures.rst``, Gain at slow and 85 C).

D3, offset bench drive
~~~~~~~~~~~~~~~~~~~~~~

The offset bench drove the detectors from 50 ohm and hid the spread of each detector's input
capacitance inside the tap (*blocking* the budget). The bench now drives ``rf_out`` and
``ref_in`` through the chip's own ``sense_taps`` with pads, and takes the balance at the pins
against the network's design ratio. The term was cut in the design: the reference is read at
the terminated port, the tap is 19 fF over 65 fF, and each detector is one HBT (5.4 fF
input against 9.6 fF). The tester bench's balance spread (own row balance_spread, 30
samples) fell from 0.178 dB to 0.052 dB sigma at every corner. With the honest drive the
offset row gives -0.259 / +0.263, -0.214 / +0.282 and -0.313 / +0.245 dB (mean -/+ 3 sigma of 10 samples) and is missed (attempt 3 in ``doc/failures.rst``).

D4, inductor model
~~~~~~~~~~~~~~~~~~

``ind_q12`` had one R = ωL/12 taken at 60 GHz, so 500 pH had 15.7 ohm and Q = 0.2 at
1 GHz (*degrading*). The model is now a series inductor with 2 ohm/nH of DC resistance and a
skin-effect branch with its corner at 30 GHz, and a winding capacitance across it, whose
values give exactly L and Q = 12 at 60 GHz. A 500 pH part has 1.02 ohm at 1 GHz and
self-resonates at about 170 GHz. ``tests/test_inductor.py`` holds these figures. Every
stability row was judged again with it. The least mu of stage 1 alone at fast and -20 C fell
from 1.079 to 1.015, of stage 2 alone from 1.055 to 1.036, and of the whole chain from 1.056
to 1.022, all still above 1 at the locked corners (stages and sweep benches). The crossing
of fast devices with slow passives at -20 C takes the stages alone to 0.948 and 0.929, which
stands in ``signoff/pending``.

D5, feedback capacitor
~~~~~~~~~~~~~~~~~~~~~~

``xcf`` was 1.10 um square, below MIM.a and MIM.f (*blocking* drc). Both cores now have
1.15 um square (MIM.a 1.14 um, 1.32 um2 against MIM.f 1.30 um2) with 0.3 fF of
collector-to-base wiring beside it. Gain and stability were run again (stages and sweep
benches). D4, D5 and the probe pads were run together, not one by one. At tt the sweep then
gave 10.49 dB at code 0 and 16.18 dB at code 31 with mu 1.057, and the stages bench mu 1.021
and 1.056.

Review of the drawn core
------------------------

The drawn core, its benches and the datasheet were read once more, and the sweep bench was
run at 21 points of the operating range. The faults below were mended in the three-stage
design. Each line gives the run that shows it and its figure now (the clean-clone run of ``.ci/run`` at commit 000eaa2, stages 1 and 2 extracted, unless a line says otherwise).

E1, emitter return
~~~~~~~~~~~~~~~~~~

A capacitance extraction gives no inductance, so the benches carried no path from the RF
emitters to ground, where stage 1's emitters went through a 31 um Metal2 strap and 16 um of
Metal1 to the tie row (*degrading* every gain row). Stages 1 and 2 are now drawn on ground
meshes: each emitter drops through its own via stack into Metal3 and Metal4 ribs that run
to a rail under the array, and the ``vss`` pin covers the rail. ``tools/emitter_return.py``
computes each core's return from the mesh geometry in ``layout/emitter_mesh.py``, which the
layout scripts draw from, with the partial self-inductance of a rectangular bar and the
mutual partial inductance of parallel bars (Ruehli, Grover), solved over the bar network,
and the sheet and via resistances of the kit. It writes ``top/emitter_return.sp``, which
every bench carries beside each core in ``top/rf_chain.sp``. ``tests/test_emitter_return.py``
holds the formulas to known cases (22 tests).

.. list-table::
   :header-rows: 1

   * - Core
     - Return now
     - Same function on the old drawing
   * - stage1_core (4 Nx=1)
     - 0.32 pH, 0.49 ohm
     - 11.6 pH, 2.80 ohm
   * - stage2_core (6 Nx=1)
     - 0.27 pH, 0.33 ohm
     - 2.37 pH, 1.10 ohm
   * - stage3_core (6 Nx=1, planned mesh)
     - 0.27 pH, 0.33 ohm
     - not drawn

With the mesh return in place of none, S21 of each stage alone fell by about 0.08 dB (tt,
schematic), against about 2 dB that the old straps would have cost at code 31.

E2, base feeds
~~~~~~~~~~~~~~

Stage 1's base saw ``xrb`` (about 300 ohm) to a feed node held at AC ground by the 16 pF of
the thermal lead, and stage 2's saw about 200 ohm to ``bias2`` (*degrading*). ``xrb`` is now
about 500 ohm in stage 1 and 530 ohm in stage 2, with the DC drop kept by ``xrl`` and
``xrm``, which raised S21 of stage 1 alone from 3.86 / 7.96 to 4.33 / 8.21 dB (codes 0 / 31)
and of stage 2 alone from 8.04 / 9.08 to 8.47 / 9.31 dB (tt, schematic). A 1 kohm ``xrb``
gave 0.4 dB more but took stage 1's mu to 0.995 at fast devices and -20 C, and the opened
bases made the passive crossings unstable until the base damping was rebuilt (stage 1 an
in-band pair ahead of the below-band one, stage 2 a shunt rppd behind 700 pH), after which
every point of the operating range holds mu above 1.015 for stages 1 and 2 and above 1.003
for stage 3 (stages bench at every point, ``make crossings``). The thermal lead moved from the 16 pF bypass of ``xrl``,
which the base network's charge undid, to the spread capacitance of a 52 kohm ``xrm``.
Settle is 0.0045 to 0.010 dB at the locked corners and 0.0098 dB at fast devices and
-20 C (own rows settle and settle_cold_fast, trim bench), against 0.146 and 0.186 dB with
the opened bases and the old lead.

E4, bias DAC current and area
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The DAC drew 5.3 mA at every code and took 88 % of the drawn area (*degrading*). The new
DAC (``cells/make_bias_dac.py``) codes stage 1 alone. Its bits are cascoded sources steered
between ``out1`` and a dump, so steering no longer kicks the gate lines, and the diode that
recovered the old gate line, the 1.6 mA PTAT cell and the dumped full scale of two outputs
are gone. Its own current is 0.57 to 0.60 mA at tt over the 32 codes (scratch decks of the
DAC alone), ``out1`` settles within 0.31 % 3 ns after a code step at tt, slow and fast, and
its devices add up to about 23,300 um2, or about 37,000 um2 with wiring by estimate against
the 40,000 um2 that the next drawing must meet. It is not drawn yet.

Review of the plan for the third stage
--------------------------------------

P1, a third stage on the code
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Two stages spread their code-0 gain by 4.4 dB over 21 points, with a slope ratio of 1.45,
and a third stage on the same code would have made both worse (*blocking* dac_step and
function). ``tools/gain_table.py`` sweeps each stage alone against the current into its
bias pin at every point of the operating range and cascades them for any law of the DAC,
and ``make gain-table`` writes the table and the law's figures (``doc/gain_table.md``). The
design takes both levers. Stages 2 and 3 are off the code, on fixed currents, and every
output's current is a sum of a fixed share, a PTAT share and a tracking share that rises
fivefold from -20 to 85 C and by a third at wcs resistors, so the gain at a fixed code moves
little. The shares were chosen by a search over the table of the 27 points of the process
corners with their own passives. There the code-0 gain spreads 1.63 dB with a slope ratio of
1.25 (cascade of the stages alone), and the chip's sweep bench gives a range of 7.56 to
8.50 dB with steps of at most 0.362 dB at the locked corners (dac_range, dac_step). The
passive crossings that put slow devices with fast passives, or fast devices with slow
passives, spread the code-0 gain to 12.1 dB, which no 5-bit law with steps under 0.5 dB can
span, and they stand in ``signoff/pending`` with that analysis.

P3, drift of a held code
~~~~~~~~~~~~~~~~~~~~~~~~

A code set at one temperature left the window at another (*degrading*): the two-stage part
trimmed at tt and 27 C moved from 14.95 to 13.15 dB between -20 and 85 C. The own row
``drift_held_code`` finds the code that the search would set at 27 C and reads S21 there at
-20 and 85 C (``benches/drift.sp``). It gives 0.38 / 0.11 / 0.34 dB at tt / slow_cold /
fast_hot against 1 dB, and at most 0.52 dB over the process corners with their own passives,
with typical devices at 1.32 V (own row drift_held_code_high, and ``make crossings``).
