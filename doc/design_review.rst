Design review
=============

The plan was reviewed twice before design work, by reviewers who had only the requirements
and the plan and who worked concrete cases through it by hand. Nothing was simulated in
either review. Each case that held is listed below with its severity, the fix (or the reason
for none), the test or run that covers it and what that run gives now. The column "Figure
now" is from the clean-clone run of ``.ci/run`` at commit a84122e, with both stages and the
DAC simulated from their extraction (the offset bench is schematic), at tt, slow_cold and
fast_hot in that order where three are given. The text below the tables gives the
schematic figures of the runs made when each fault was mended, and the full table is in
the README.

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
the pads at ``rf_in`` and ``rf_out`` were tuned out as well. rppd moves the reference by
-0.38 to +0.34 dB at the resistor corners and temperature ends, a systematic line of the
re-summed budget in the datasheet.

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
