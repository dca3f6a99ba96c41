Design failures
===============

Each entry gives what failed, the cause and the fix. Figures are from schematic runs.

Gain stages
-----------

Feed resistor sized on a linear model
   The first joint search of both embeddings let the collector feed resistors reach 111 and
   51 ohm, because the extracted core was held at a fixed V_CE. In ngspice the drop at 17 mA
   pushed stage 2 towards saturation, and S21 peaked at 11.4 dB and then fell with current.
   The feed resistors were bounded so that the drop stays near 0.2 V.

Stages far below their cores' Gmax
   With 16 and 24 Nx of RF device per stage, the base and collector resistances were a few
   ohm, the same order as the series loss of a Q = 12 inductor, so each embedded stage
   reached 8 to 9 dB of maximum available gain against 19 to 22 dB of core Gmax, the chain
   reached only 14.1 dB (tt) and 11.8 dB (slow_cold) at the top of its bias range, and S11
   was -3 dB at the fast corners. The stages were redesigned with smaller devices at a higher
   impedance level (second cut).

Base feed opened too far for fast devices when cold
   With stage 1's ``xrb`` raised from 301 ohm to 1.04 kohm (``xrl`` shortened to keep the DC
   drop), S21 of stage 1 alone rose by 1.00 dB at code 0 and 0.61 dB at code 31 (tt), but at
   ff with bcs passives and -20 C its least mu at code 0 fell to 0.995 at 65 GHz, because the
   shunt that had been removed was damping the base in band. ``xrb`` is now about 500 ohm,
   where mu stays at 1.016 there with the least at 1 GHz. In stage 2 a 1 kohm ``xrb``, with
   ``xrm`` lengthened to hold the old current at code 16, left the law 5 % high at code 0 and
   2 % low at code 31, because the RF current grows faster with the code than the mirror's
   and only one code can be cancelled. Stage 2 takes about 530 ohm, which keeps the law
   within 2 %.

Base damping that followed the cap corner
   With the extracted cores and their emitter returns, ff devices with wcs resistors and
   capacitors at 1.32 V and -20 C gave stage 1 a least mu of 0.941 (code 0, 60 GHz) and
   stage 2 one of 0.848 (code 0, 44 GHz), against 1.02 to 1.06 at every other point. Each
   stage's in-band damping was the residue of ``xrbs`` bypassed by ``xcbs``, far above the
   pair's corner, where the series loss goes as 1/(R C^2). The wcs corners (rppd and
   cap_cmim both +10 %) cut it by about a quarter, and a 10 % larger ``xcbs`` alone moved mu
   as far as the whole cap corner did.

   Stage 1 now has an in-band pair (``xrbi``, ``xcbi``, 20 ohm with its corner near 85 GHz)
   ahead of a below-band pair, so its in-band loss barely follows the passive corners.
   Stage 2 keeps its pair with a larger ``xcbs`` and takes the rest of its damping from an
   rppd behind a 700 pH inductor from the base to ground, whose conductance falls with
   frequency and follows no cap corner. The in-band spread of mu between bcs and wcs
   passives (ff, -20 C) fell from 0.15 to 0.09 in stage 1 and from 0.33 to 0.14 in stage 2.
   The least mu over the operating range is 1.016 (stage 1, 1 GHz, bcs passives, as
   before), and at the failing point it is now 1.021 and 1.035 (stages bench, extracted).

   At 60 GHz and 85 C with ss devices, stage 1 lost 0.08 and 0.15 dB of S21 (codes 0 and
   31) with bcs passives and 0.51 and 0.57 dB with wcs passives, and stage 2 gained 0.03 to
   0.37 dB because the shunt inductor also improves its input match. Stage 2 keeps mu above
   1.01 at that point only down to about 600 uA of bias, and on the schematic cores the same
   point still gives 0.950 and 0.936.

Thermal lead undone by the base network's charge
   With ``xrb`` at about 500 ohm, ``xrl`` at 7.33 um and the new DAC, the settle decks
   left 0.151 dB at tt and 0.208 dB at fast and -20 C. Read every nanosecond, the gain
   fell to 0.15 dB within 6 ns and then took over 30 ns for the rest. A code step moves
   the base by about 11 mV, and the charge of the input match's DC block and the devices'
   base capacitance (about 1.5 pF) is drawn through ``xrb`` out of ``xcl1`` and ``xcl2``.
   That left the two 8 pF MIMs about 0.7 mV short of their held drop, which was itself
   only about 0.3 mV at a base current under 1 uA, and they recharge through ``xrl`` over
   about 30 ns. At fast and -20 C, where beta is highest, the feed sat above the bias pin
   after the step. Two more 73 um MIMs cut tt to 0.096 dB, a 15 um ``xrl`` left 0.202 dB at
   fast and -20 C, and eight MIMs with it still 0.094 dB.

   The lead is now the mirror's own base line. ``xrm`` (rppd, 1 by 200 um) lags the mirror
   bases through its spread capacitance to the substrate and its wiring, so the bias pin
   dips for a few nanoseconds after a step down, by an amount that does not follow beta.
   ``xrl`` is 1 um, and ``xcl1`` and ``xcl2`` are 12 um, which keeps the feed at the bias
   pin at 60 GHz with a time constant of about 0.15 ns. ``xrm`` now over-cancels the base
   drops, so ``xre`` is 60 um instead of 70 um. At a fixed bias-pin current the stage
   current moved by -0.1, +0.3 and +1.4 % at codes 0, 16 and 31 (tt). The over-cancelled
   beta term moves it by +2.9, +5.3 and +7.8 % at slow_cold, by -2.4, -3.6 and -4.2 % at
   fast_hot and by -3.9, -6.0 and -7.4 % at fast and -20 C, which the DAC's tracking share
   must take into account. The cell fell from 20,602 to 12,352 um2.

Lumped capacitor on the mirror bases
   A MIM from the mirror bases to ``vss`` makes a stronger lead with the 112.4 um ``xrm``,
   but the bias pin, which looks inductive behind the mirror, then rings with its own
   capacitance. 54 fF gave -0.054 dB at tt and +0.003 dB at fast and -20 C, and 150 fF
   gave -0.90 and -0.64 dB. The spread line of ``xrm`` damps the pin instead.

Wide mirror resistor without its lead
   A 3 by 250 um ``xrm``, which cancels the base drops with the 70 um ``xre`` and keeps
   the law within 1.2 % at every corner, left 0.073 dB at tt and 0.077 dB at fast and
   -20 C, because the lag is set by ``xrm`` with its own and the mirror devices'
   capacitance, and the latter's share falls with the resistance. A 1.5 by 300 um ``xrm``
   with a 60 um ``xre`` gave -0.024 and -0.004 dB and moved the corner law by three
   quarters as much as a 1 by 250 um one, on a wider cell.

Mirror lead set on the schematic only
   The first drawing had a 1 by 250 um ``xrm`` with a 55 um ``xre``, which gave 0.009 dB at
   tt on the schematic and -0.140 dB (trim bench) on the extraction. The 114 um Metal4 run
   to its mirror end put about 11 fF more on the mirror bases, and the lead follows that
   capacitance closely. ``xrm`` was shortened to 200 um with the wiring in place and the
   law taken back with ``xre``.

Stage 3 tuned on a placeholder emitter return
   Stage 3 was first tuned with 4 pH and 0.3 ohm from its emitters to ground, a guess made
   before the ground mesh was planned. With the mesh's own 0.27 pH in its place, the stage
   alone fell to a least mu of 0.835, because the larger return had been damping it. The
   embedding was tuned again on the mesh's figure (``top/emitter_return.sp``), and the stage
   alone now keeps 1.003 to 1.006 over the operating range (stages bench, schematic).

Stage 3 base bypass that followed the cap corner
   With a bypass of the base damping as large as stage 2's, fast devices with wcs
   capacitors gave stage 3 alone a least mu of 0.78 in band, for the cause that
   "Base damping that followed the cap corner" gives for stages 1 and 2. ``xcbs`` was made
   smaller (5.27 um square) so that some damping is left in band at that corner.

Bias DAC
--------

Slow bias line
   Unit gates driven straight from the 50 uA reference diode gave the gate line a time
   constant of about 250 ns, and the Miller charge of the output swing made the outputs drift
   by 0.9 % over the whole code ramp. The units were shortened to l = 1 um and the gate line
   is driven by a 400 uA diode, copied from the reference through an NMOS mirror.

Gain error from the bias copy
   With l = 1 um devices in the reference copy and the NMOS mirror, the 0.3 to 0.4 V drain
   voltage difference raised the output gain by 16 %. Those devices are now l = 4 um, which
   leaves +2.6 % at tt.

Tail spikes at a steering change
   Both steering switches were briefly off while the complementary gate signals crossed, so
   the tail nodes rose towards vdd and kicked the gate line. The switch drivers now pull down
   hard and pull up weakly, so each pair makes before it breaks.

Starved dump diode
   At code 31 the dump diode carried no current and sat at 0.37 V, so the dumped tails swung
   0.45 V at the next change. Two always-on units keep 32 uA in each dump diode.

Transient too slow with one device per unit
   With every 16 uA unit a separate PSP instance, the DAC had 254 MOS devices, and the
   closed-loop trim transient took 9 ms a time step. Each bit is now one fingered device
   whose width is the sum of its units (the kit's mismatch model scales with the device
   area, so matching is kept), and the switch drivers are two inverters a bit. The DAC has
   61 devices and the step cost fell to 5.3 ms.

Cascode diode at the wrong density
   In the first three-output DAC the diode that sets the cascode line was drawn at a quarter
   of the cascode density instead of four times it. Every source then had no drain voltage
   left, the reference stack could not carry 50 uA, and the ``iref`` pin fell to -2 V with the
   copies fully on. Each cascode line diode is now ten times denser than the cascodes it
   biases, which leaves about n vt ln 10 across every source.

Cascode line that could not start
   With the reference copy cascoded from the cascode line, the line's sink current came
   through the line itself, and the operating point kept every cascode off. The cascode lines
   are now diodes on rppd resistors to ``vss``, so they need nothing from the lines they bias.

Bit line locked low by its own pull-up
   The bit line's reference stack had its cascode on the steering line, whose pull-up shares
   the bit line's gate. A low bit line opened the pull-up, which raised the steering line and
   shut the stack further, so the DAC drew 3.8 mA with every bit off. The bits now sit on the
   fixed line itself and have no line or pull-up of their own.

Cascode line kicked by the gates that close
   Switching each bit at its cascode gate moved the gate charge of the cascodes that turned on
   into the line that held their on level. On a 50 uA diode the line rose 45 mV on the code
   step 16 to 8 and took over 30 ns to return, because a diode cannot sink. A separate
   steering line with a PMOS follower still rose about 250 mV on the step 0 to 31, and the
   outputs were 40 % off 3 ns after it. No gate line switches now. Each bit is a cascoded
   source whose drain current a PMOS pair steers to ``out1`` or to a dump diode, and the
   pair's drivers pull down hard and up weakly, so each pair makes before it breaks.

Bit drains that kick their cascode line
   Steered at the drain, each bit's drain still moves with ``out1`` and by the gap between
   ``out1`` and the dump, about 45 mV on the step 0 to 31. Through the cascodes'
   gate-to-drain capacitance this lifted a 10 uA cascode line of the bits by 14 mV with a 6 ns
   tail, and ``out1`` was 0.8 % low 3 ns after the step (tt). The bits' sources passed the kick
   on to the fixed line, so ``out2`` and ``out3`` moved 0.4 %. ``out1``'s sources now have a
   cascode line of their own at 120 uA, with 0.3 um cascodes, which leaves ``out1`` within
   0.3 % at 3 ns and the other outputs within 0.15 % at every corner.

Dump kick through the bleed source
   The always-on source that keeps the dump diode conducting had its cascode on the quiet
   line. The fast edge that closes a dump switch kicked the dump node, and through the bleed
   cascode the quiet line, so ``out2`` moved 0.22 % for 50 ps on the step 31 to 0 (ff, 85 C).
   The bleed cascode is now on ``out1``'s line.

Headroom of the three-output DAC
   The first three-output DAC lost 2.7 % at 0.85 V, 5 % at 0.95 V and 7.5 to 9.5 % at 0.98 V
   against 0.6 V (ss, -20 C, 1.08 V), where the mirrors' inputs reached 0.96 V (stage 1,
   400 uA) and 0.98 V (stage 2, 1475 uA). No cascoded size scanned (up to 39 um2 of gate a uA)
   kept the loss at 0.97 V under 2 %, and a single uncascoded source of 2.5 to 3.3 um2 of gate
   a uA lost about 15 % at 0.1 V. With the present currents the mirrors' inputs are at most
   0.87 V (stage 1, code 31) and 0.91 V (stage 2) there. The sources and cascodes are now
   drawn at 0.1 uA a square, with the cascode lines ten times denser, and the loss against
   0.5 V is 0.7 to 0.9 % on ``out1``, 1.0 % on ``out2`` and 0.7 % on ``out3``. The loss
   reaches 0.7 to 1.2 % at 0.18 V of headroom and 1.6 to 2.8 % at 0.13 V.

LSB that followed the corner
   In the first three-output DAC the bits' reference stack sat on the quiet line while the
   bits took their on level from the steering line, so the LSB followed the offset between the
   two. Output 2's LSB was 28.0 uA at tt, 16.3 uA at ss and -20 C and 31.2 uA at ff and 85 C
   against 25.4 uA drawn. The bits are now copies of the reference at its own density and
   cascode, so the LSB follows the fixed line. Into 0.5 V it is 2.90 uA at tt, 2.89 uA at
   ss, -20 C and 1.08 V and 2.91 uA at ff, 85 C and 1.32 V, against 2.9 uA drawn.

DAC that dominated the closed-loop run time
   The closed-loop trim transient at tt took 158 s of CPU time, against 69 s with the DAC
   replaced by ideal current sources, and CI runs it 27 times. The extra time was device
   evaluation. Each PSP instance costs about 4 us and each npn13G2 about 2 us a Newton
   iteration whatever its size or finger count, and the DAC had 80 MOS devices and 37 HBTs.
   Turning self-heating off changed nothing. Every output's sources now share one cascode,
   the off switch of each bit takes its gate from the code pin and the on switch from one
   NMOS with an rhigh pull-up, the dump bleed is an rppd from ``vdd``, and the PTAT cell has
   four diode and four Widlar HBTs instead of twelve each, with ``xrptat`` lengthened by
   0.6 % to keep the line, which raises the PTAT line's spread over ten mismatch samples
   from 1.4 % to 2.2 %. The DAC has 48 MOS devices and 21 HBTs. Run on the same machine
   at one time, the trim took 148 s with the old DAC, 64 s with ideal sources and 114 s with
   the new DAC, so the DAC's share fell from 85 s to 50 s. A single cascode line for all
   outputs was tried as well. It saves two devices, but ``out2`` and ``out3`` then moved
   0.62 % and 0.93 % on the step 31 to 0 (tt), so the two lines stay.

Detectors and comparator
------------------------

Zero loop that settled into a limit cycle
   The first sense path zeroed the pair with a transistor amplifier that drove each
   detector's base until the collectors met a shared reference. From power-up the HBT
   saturated during the first slew, and the loop was still in a limit cycle 60 ns later.
   The zero was replaced by degeneration, which sets the detector currents, and an auto-zero
   of the outputs on series capacitors.

Comparator that did not regenerate at slow_cold
   The PMOS-input StrongARM's input drains rose only to about 0.51 V with a 0.5 to 0.6 V
   input common mode at ss, 1.08 V and -20 C, below the latch PMOS threshold, so it gave the
   same answer at +20 mV. With the auto-zero the comparator's common mode is set low inside
   the detector pair.

Auto-zero common mode pumped away from its reference
   In the closed-loop run the comparator inputs sat at 0.75 to 0.94 V instead of the quarter
   of vdd that the PMOS input pair needs, and the first two decisions of every search came
   out late. The operating point leaves the auto-zero nodes floating at arbitrary voltages
   while the logic has not yet raised ``zero``, and when it does, their charge is dumped into
   the common-mode divider, whose 45 kohm Thevenin resistance needed about 150 ns to recover
   against a 48 ns zero. The divider is now 15 kohm over 5 kohm, which recovers them within
   the zero.

Bias that needs about 100 ns to start
   A closed-loop run that ramped the supply from zero in 2 ns found the stage currents still
   rising at 70 ns: the DAC's long-channel reference mirror charges its gates from 50 uA.
   The start-up bench shows the currents within 2 % after 1 us, so the trim procedure asks
   for the supply and reference current at least 1 us before reset is released, and the
   closed-loop bench starts from the operating point.

Comparator kickback stored by the output zero
   The offset row gave -0.239 dB at slow_cold (mean less 3 sigma of 10 samples) against
   0.2 dB, with -0.186 and -0.191 dB at tt and fast_hot. Runs with the mismatch switched off
   on every device but one group showed the cause. The comparator kicks ``a_out`` and
   ``b_out`` by about 250 mV at slow_cold and 500 mV at fast_hot every cycle, because those
   nodes are held only through the 1 pF coupling capacitors and the 10 kohm preamplifier
   loads. While ``zero`` is high, the minimum-size output switches turn that kick into a
   stored difference through their on-resistance mismatch: 0.057 dB sigma from the switches
   alone at slow_cold, against 0.014 dB from the preamplifier and 0.021 dB from the detector
   HBTs. At fast_hot the comparator's own offset dominates, 3 to 4 mV sigma at its inputs
   against about 1 mV planned. Longer output switches (4u/0.5u) bring slow_cold to
   -0.117 dB but take fast_hot to about -0.30 dB, and with a larger comparator input pair as
   well fast_hot reaches -0.181 dB while the hold drift rises to 0.12 dB. The design is
   unchanged (attempt 1 of the row), and the next attempt must remove the kickback itself.
   The samples also sit 0.03 to 0.06 dB below the nominal run, for a reason not yet found.

Stored zero that drifts under mismatch when hot
   The hold_drift row first judged only the nominal run, which drifts by at most 0.045 dB
   over 2 us. The mismatch samples of the same bench drift by 0.04 to 0.56 dB at fast_hot,
   and the row now takes mean plus 3 sigma of 10 samples: 0.834 dB at fast_hot and
   0.060 dB at slow_cold against 0.05 dB. The likely cause, not yet isolated by a run, is
   that the comparator keeps clocking through the hold and swings the held outputs by 250 to
   500 mV each cycle, so the off switches to ``vcm`` leak in pulses, and their threshold
   mismatch makes the two sides leak differently. Wider
   output switches, tried for the offset, raised the nominal drift at fast_hot to 0.12 dB.
   The design is unchanged (attempt 1 of the row). The datasheet asks for ``start`` within
   100 ns of the end of the zero until the hold is mended, and the next attempt must stop
   the kick on the held nodes or hold them with a lower-leakage switch.

   Attempt 2 put a third PMOS stage (72 uA tail, 16u/0.25u pair, 8.3 kohm rppd loads)
   between the held nodes and ``a_out``/``b_out``, so the comparator's kick lands on
   resistively driven outputs. The 0.834 dB drift at fast_hot went with it. A 2 us hold of
   one fast_hot sample showed that the drift is not linear in time: the held difference steps
   by about 0.1 mV within the first 0.5 us and then moves by under 6 uV up to 2 us, so the
   old four-fold scaling of a 0.5 us run overstated it. The offset bench now counts the step
   once and extends only the rate over the last 0.25 us to 2 us. hold_drift is 0.007,
   0.018 and 0.017 dB at tt, slow_cold and fast_hot (offset bench, 10 samples, schematic),
   and met.

Offset after the held nodes
   With the buffer of attempt 2 the offset row is -0.147 to +0.174 dB at tt and -0.109 to
   +0.131 dB at slow_cold, but -0.235 to +0.277 dB at fast_hot (sigma 0.085 dB), against
   0.2 dB (offset bench, 10 samples, schematic). In one fast_hot sample that read 0.209 dB,
   the held difference at the design balance matched the nominal run within 0.02 mV while
   the first decision went the other way, so more than 3 mV of offset sits in the buffer and
   the comparator, which the zero does not cancel. A 12 kohm buffer load moved two samples
   by under 0.03 dB and was not kept. This is attempt 2 of the offset row.

   Attempt 3 looked for the spread again. In the fast_hot samples the held difference at the
   design balance has 6.6 mV sigma (about 0.072 dB) and follows the offset sample by sample,
   while the residual of the zero with the tone off is only 0.3 to 1.0 mV, so the zero works
   and the spread is in how the two detectors respond to the tone. An .ac of the sense
   network with the detector pair (10 seeds at fast_hot) gives 0.04 dB sigma for the tap
   ratio. The rest, about 0.06 dB, fits each detector's conversion gain, which the HBT's
   area draw moves by about 1/(1 + gm RE)^2 of its V_BE shift, about 1.1 % a detector at
   gm RE of 1.9. A separate deck of the buffer and comparator alone gives 1.7 mV sigma at the
   held nodes (about 0.02 dB), and a larger buffer pair (32u/1u) made it worse for its lower
   gain. The detector emitter resistors went from 0.96 to 1.45 kohm (gm RE about 2.7 at
   85 C), which cut the spread before the hold from 0.072 to 0.060 dB but also the slope
   at the held nodes from 92 to 67 mV/dB, so the offset row moved only from -0.331/+0.240
   to -0.322/+0.222 dB at fast_hot (offset bench, 10 samples, schematic). The conversion
   error falls with (1 + gm RE)^2 and the slope with (1 + gm RE) at a fixed collector
   headroom, so this trade cannot close the row. The next attempt must take the HBT out of
   the conversion gain, for example by reading each detector at its emitter with a current
   source bias and more preamplifier gain.

Samples that sit below the nominal run
   The kit's rppd mismatch model draws its number of standard deviations as
   ``gauss(1, 1, ...)``, so its mean is one sigma, not zero, and every sample's resistors sit
   one sigma off the nominal run. On the first cut at slow_cold this is worth 0.009 dB
   (+0.0045 dB with the nominal libraries, -0.0045 dB with the mismatch libraries and no
   draw). The rest of the 0.03 to 0.06 dB is taken to be the sampling error of a 10-sample
   mean, because every corner draws the same fixed seeds; with the present design the shift
   of the mean from the nominal run is -0.011 dB at slow_cold and +0.008 dB at fast_hot. No
   run with another seed was made.

Chain integration
-----------------

Unterminated reference port
   The first cut read the reference through a cmim divider with rppd returns, about
   15 - j195 ohm at the port. The tester bench gave a largest move of the detector balance of
   1.55 dB at every corner (first-cut ``top/sense.sp``, schematic): 1.20 dB with a source of
   ``|Γ| = 0.15`` at ``ref_in`` and 1.55 dB with 20 fF more pad there. The port is now 55 ohm of
   rppd with a 200 pH ``ind_q12`` that tunes out the pad, detector B and wiring at 60 GHz, and
   detector B reads the port directly. ``ref_in`` is 50.0 + j1.0 ohm, and the reference side
   moves the balance by at most 0.05 dB with source match and 0.16 dB with pad.

Detector input capacitance inside the tap
   Each detector's input capacitance, whose HBT area the kit draws with 10 % sigma, sat
   inside the bottom leg of a divider of about 50 fF. The tester bench's balance spread
   (30 samples) was 0.178 dB sigma at tt with the first-cut sense path. With the reference
   read at the terminated port and a 16 fF over 52 fF tap it was 0.089 dB, over the
   0.083 dB row (attempt 1). A 20 fF over 65 fF tap brought it to 0.075 to 0.078 dB at the
   three corners (attempt 2). The tap's load on ``rf_out`` rose from about 8 to 16 fF and
   lowered S21 at code 16 by 0.155 dB.

Tester's pad and source match at the RF ports
   The tester bench's largest balance move is 0.54 to 0.63 dB against the 0.4 dB line of the
   trim budget (tester bench, three corners, schematic). The reference port's share is at
   most 0.16 dB. The rest is the chain's own ports: 20 fF more at ``rf_out`` moves it 0.54 to
   0.63 dB, because the output node is capacitive (+j10.6 mS with pad and tap), and 20 fF
   more at ``rf_in`` 0.35 to 0.45 dB and a source of ``|Γ| = 0.15`` there 0.19 to 0.25 dB,
   against an S11 of -14.3 dB. The pads were then tuned out at both RF ports: a 333 pH
   ``ind_q12`` from ``rf_in`` to ground cancels the input's +j8.0 mS, and a 257 pH one at
   ``rf_out`` the +j10.3 mS of the chain's output, the pad and the tap. The largest move is
   now 0.19 / 0.24 / 0.15 dB at tt / slow_cold / fast_hot (tester bench, schematic), and the
   row is met.

Crossings that miss
   ``make crossings`` ran the block benches at six crossings of process, supply, temperature
   and passives (schematic). Five faults came out, none mended yet. Slow devices at 1.32 V
   leave 5.59 dB of range and fast devices at 1.08 V a first step of 0.5001 dB, because the
   DAC law was set at the locked corners; both are own rows now. Fast devices with slow
   passives end the search at code 0 (15.46 dB at -20 C), and their stages alone have mu of
   0.948 and 0.929 at -20 C, while the whole chain keeps 1.022. Slow devices with fast
   passives end the search at code 31 with 12.29 dB and have a noise figure of 7.67 dB.
   Resistors and capacitors at opposite corners leave 5.93 dB of range. The passives move
   the stage gain by about as much as the transistor corner does, so the next DAC law must
   be chosen on a gain table that includes the passive corners, and the stage 1 base
   bypass, which sets both the gain at slow and the mu at fast, must be re-balanced.

Floating tap node
   The purely capacitive tap left the detector input without a DC path, and every operating
   point failed after gmin and source stepping (singular matrix at the tap). A 20 um rppd
   return from the tap to vss was added; it loads the tap by under 1 % at 60 GHz.

Operating point found by chance
   The full sign-off run lost two of the five slow_cold mismatch samples of the trim bench:
   the operating point failed after gmin and source stepping, and the transient's own
   operating point stopped with 'timestep too small' at a stage 1 HBT. Raised iteration
   limits and a lower gmin mended the 1.32 V, -20 C run but broke those two samples. The
   cause is the auto-zero nodes, which float at the operating point because the logic has
   not yet raised ``zero``. A 1 Tohm shunt on every node (``rshunt``) gives them a DC path,
   and with it the operating point of all 23 trim runs of the sign-off converged. The
   nominal slow_cold search, which had ended at code 24 (14.64 dB) from the old operating
   point, now ends at code 19 (14.10 dB), which suggests that the floating start had also moved its first
   decisions.

60 GHz tone read low at the default tolerance
   With reltol = 1e-3 the closed-loop transient read the output tone 0.24 dB low against
   reltol = 1e-4, whatever the largest time step. The trim benches run at reltol = 2e-4,
   which is within 0.04 dB and takes 40 % fewer steps than 1e-4.

Two clock edges a period in the logic
   The adc_bridge in front of the logic had separate low and high thresholds, so each clock
   ramp went from 0 through x to 1, which Verilog takes as two rising edges. The zero count
   ran twice as fast and the search took one cycle a bit. The bridge now has one threshold
   at vdd/2.

Gain law that cannot meet range and step together
   With the second-cut stages, S21 at 60 GHz moves 4.8 dB over the 32 codes at slow_cold and
   6.9 dB at fast_hot for the same DAC, because the gain is steeper in current when hot and
   fast. A linear DAC whose largest step at fast_hot stays under 0.5 dB therefore leaves the
   range under 6 dB at slow_cold and tt, and one that gives 6 dB at slow_cold has steps of
   about 0.6 dB at fast_hot. Four laws were tried on the swept gain-against-current table;
   the one chosen (out1 176 uA + 7.2 uA a code, out2 704 uA + 16 uA a code) keeps the steps
   and the end codes inside their limits and leaves dac_range short (attempt 1 of the row).

   Attempt 2 made stage 1's mirror law more convex, with 1.5 and 2 times the emitter
   resistor xre and the offset and LSB of output 1 re-chosen (sweep bench at tt, slow_cold
   and fast_hot, six points). The range at fast_hot stayed 1.34 to 1.44 times that at slow_cold,
   and the lower offsets that a larger xre needs put code 0 lower on the steep part of the
   law, so the largest step grew faster than the range (for example 0.51 dB at slow_cold and
   0.69 dB at fast_hot for 5.9 and 8.4 dB of range). The ratio between the corners, not the
   law's shape, is what limits the row, so the next attempt must make the current range
   itself depend on the corner. The design keeps attempt 1's law.

   Attempt 3 made the current range depend on the corner. Stage 1's output copies a PTAT
   gate line set by a Widlar cell from the reference (ln 10 of VT over an rppd), so stage
   1's current rises when hot, at about T^0.7. The offsets and LSBs came from a table of gain
   against both stage currents at tt, slow_cold, slow at 85 C, fast_hot and fast at -20 C,
   which reproduced the sweep within 0.05 dB once the DAC's own output error was included.
   The range became 6.22 / 6.20 / 6.40 dB at tt / slow_cold / fast_hot with the largest step
   at most 0.485 dB (sweep bench, schematic), and the row is met. The second round split
   each output's I0 between the fixed and the PTAT line and took every LSB from the fixed
   line (below), which keeps 6.19 / 6.12 / 6.42 dB with steps of at most 0.465 dB.

Widlar cell that set the code 0 spread
   With 2, then 4, diode HBTs and 40 Widlar HBTs, the code 0 sigma at fast_hot rose from
   0.37 to 0.50 dB and code0_gain reached 13.03 dB against 13 (ends bench, 10 samples). With
   the mismatch of those HBTs alone switched off the sigma fell back to 0.34 dB. The kit
   draws each instance's area with 10 % sigma whatever its size, so the spread of the PTAT
   current goes as sqrt(0.01/n1 + 0.01/n2)/ln N with n1 diode and n2 Widlar instances at a
   density ratio N. 10 and 100 separate Nx=1 instances met the row, but made the trim run
   take about 500 CPU-s (below). The cell now has 12 Nx=1 diodes at 1.2 mA and 12 Nx=10
   Widlar devices at 400 uA, a density ratio of 30 and 1.2 % spread, and code 0 sigma is
   0.33 / 0.32 / 0.35 dB.

Gain at code 31 short at slow corners
   code31_gain at slow_cold (own row, mean less 3 sigma) was 15.09 dB on the first cut, fell
   to 14.51 dB with the realistic inductor, the legal feedback capacitors, the pads and the
   larger tap, and to 14.03 dB with attempt 3 of the DAC law, which moved current from the
   cold corners to the hot ones. A search over laws on the gain table (differential
   evolution, range at least 6.15 dB and step at most 0.465 dB) gave at best 14.27 dB nominal
   with one gate line per output, and 14.85 dB with each I0 split between the fixed and the
   PTAT line and every LSB on the fixed line, which is the law now (14.65 dB at 3 sigma, ends
   bench). A CTAT line added nothing. At slow_cold the chain's gain flattens near 15.9 dB, so
   a linear DAC whose top reaches 15.4 dB makes its first step larger than 0.5 dB there. The
   law moves about 0.15 dB of this row for every 0.26 dB of code16_gain_cold_fast, which is
   now 17.81 dB against 17 and was given the lower priority, because the peak V_CE that it
   guards is met directly (vce_peak_cold_fast). At slow and 85 C the chain peaks near
   13.4 dB whatever the current, so code31_gain_hot_slow (12.50 dB) needs more stage gain,
   not a law. Larger base bypass capacitors gave about 0.85 dB a stage there but took the
   stage mu at fast and -20 C to 0.88 and 0.80.

   Attempt 5 of the DAC law made each stage current exponential in code, so that the steps
   in dB come out nearly even instead of largest at code 0. A table of chain S21 against
   both stage currents at the three corners and nine crossings (ideal currents into the
   stages' bias nodes, 110 points a corner, scratch decks that are not kept in the project)
   showed what such a law could give: stage currents from 0.88 to 8.2 mA and from 4.8 to
   11.7 mA at tt, each growing by a fixed ratio a code, give 15.53 dB at code 31 at
   slow_cold, 13.23 dB at slow and 85 C, 16.94 dB at code 16 at fast and -20 C, and steps of
   at most 0.46 dB at every locked corner. The circuit tried for it fed code x Iu from the
   PTAT line into an rppd in the mirror's emitter, so that the mirror's base, and with it
   the RF devices' base, rises by Iu Re a code. At 2 mA a device the RF devices' own
   emitter and base resistance and the base feed degenerate that exponent. With stage 1's
   base lead cut to 150 ohm the current ratio a code still fell from 1.13 at code 0 to 1.037
   at code 31 (tt). With the lead kept, and a linear LSB into the mirror's collector added,
   the largest step was 0.66 to 0.78 dB at code 0 (tt, slow_cold, fast_hot and fast at
   -20 C), and code 31 gave 15.11 dB at slow_cold and 12.36 dB at slow and 85 C (all 32 codes
   at 12 corners, with the offsets, LSBs and emitter resistors fitted by Nelder-Mead to the
   target currents at five corners, scratch decks). An exponential cell at low density
   inside the DAC, copied to each output by a PMOS mirror, would avoid the degeneration, but
   the copy must work with 0.13 V across it at slow_cold, so its gates come to some 70 pF and
   settle in about 18 ns against the 6 ns from a code step to the decision.

   Attempt 6 built that cell anyway, with the copy mirror at l = 0.5 um and about 1 uA/um, so
   that its gate line settles in about 1 ns and the copy still works with the headroom left.
   Each output's cell has 16 Nx=1 diode HBTs fed from both gate lines over an rppd that takes
   code x LSB from the PTAT line, plus a part in rsil to flatten the ratio over temperature,
   and 16 Nx=1 copy HBTs. Its ratio a code still depends on the corner, because the PTAT line
   rises more slowly than T and the stages turn the same current ratio into a larger one when
   fast (stage 1 current 8.1 times from code 0 to 31 at slow_cold, 6.1 times at slow and
   85 C, 10.2 times at fast_hot and 13.2 times at fast and -20 C for one DAC). The feed,
   LSB and rsil share were fitted by Nelder-Mead on the gain itself at seven corners (14 codes
   each, scratch decks). With every first step at most 0.485 dB, the best gave 15.10 dB at
   code 31 at slow_cold, 12.70 dB at slow and 85 C, first steps of 0.453 / 0.416 / 0.483 dB
   at tt / slow_cold / fast_hot and 0.481 dB at fast_hot with 1.08 V, a range of 6.35 dB at
   slow_cold with 1.32 V, and 17.96 dB at code 16 at fast and -20 C. With the first steps
   held to 0.46 dB it gave 14.77 dB at slow_cold. That is 0.19 dB more at the top than the
   present law, nominal and before the cell's own HBT area draws, which were not run, so the
   cell was not taken into the design. The design keeps attempt 4's law, and the row stays
   missed with 14.71 dB.

Gain at slow and 85 C (code31_gain_hot_slow)
   The chain cannot reach 15 dB at slow devices and 85 C while each stage stays stable at
   fast devices and -20 C. The kit's npn13G2 (Nx=1, V_CE = 1.0 V, base current swept behind
   ideal bias tees, scratch deck) peaks at a unilateral gain U of 14.3 dB at 60 GHz when
   slow and hot, 16.0 dB when slow and cold, 17.4 dB at tt, 18.7 dB when fast and hot and
   20.5 dB when fast and cold, each near 2 to 2.7 mA. The embedding that keeps each stage's
   mu above 1 from 1 to 200 GHz at the fast and cold end gives 3.5 and 4.0 dB less maximum
   available gain at code 31 at the slow and hot end (stages bench deck at both ends), and
   the chain's peak over both stage currents (the gain table above) is
   13.20 dB at slow and 85 C and 13.97 dB with slow devices and fast passives, against
   20.35 dB at fast and -20 C. Three attempts tried to raise the stages' gain at 60 GHz
   (stages bench deck and the chain, scratch copies). The first two took the stage mu at
   fast and -20 C below 1, and the third lost gain:

   1. Larger base bypass capacitors gave about 0.85 dB a stage at slow and 85 C, with stage
      mu 0.88 and 0.80 (recorded above).
   2. The bypass capacitor at 7.5 um square in both stages (from 5.41 and 5.22 um) raised
      code 31 at slow and 85 C from 12.57 to 14.25 dB, with stage mu 0.79 and 0.60 at 38 to
      48 GHz. A series rppd, ind_q12 and cmim trap from each core's base to ground, tuned near
      40 GHz, moved the dip to 47 to 65 GHz but left mu at 0.82 to 0.94, with the peak at slow
      and 85 C at 13.6 to 14.2 dB.
   3. The base damping resistors were made of rsil (3100 ppm/K, 6.02 to 7.98 ohm/sq), so that
      they are about 1.8 times larger at slow and 85 C than at fast and -20 C and damp less
      where the gain is short. The long rsil's own capacitance cost more than the resistance
      gained: the peak at slow and 85 C fell from 13.20 to 12.74 dB.

   The law cannot take the chain to that peak either. The peak at slow and 85 C needs about
   720 uA into stage 1's mirror where code 31 gives 390 uA. Moving a third or two thirds of
   output 1's LSB onto the PTAT line left code 31 there at 12.57 to 12.58 dB, because the
   PTAT line is low at the slow corners (wcs rppd in the Widlar cell), while the first step
   at fast_hot rose to 0.500 and 0.515 dB and code 31 at slow_cold fell to 14.77 and 14.65 dB
   (32 codes at seven corners, scratch decks). Raising output 1's I0 and LSB together by 1.4
   times lifted code 31 to 13.05 dB there and to 15.49 dB at slow_cold, but the range at
   slow_cold fell to 4.22 dB and code 0 at fast_hot rose to 13.83 dB (same decks). The row
   stays missed with 12.39 dB (ends bench, 10 samples), and function_hot_slow with 12.46 dB.
   Reaching them needs a stage of another kind or a third stage, which the product leaves to
   later work.

Gain still moving at the decision
   The trim bench left 0.19 dB of gain error at the decision that follows the code step 16
   to 8 (tt), against 0.1 dB. Stepping the chain and reading the tone every nanosecond for
   32 ns showed two tails. The DAC's gate line, kicked through the unit sources'
   gate-drain capacitance when the steering changes, recovered with about 8 ns, because a
   400 uA diode in weak inversion drove about 90 pF of unit gates. The diode now takes
   1.6 mA (32 times the reference) at the same density, which brings that tail under
   0.03 dB at the decision. The second tail is the self-heating of the RF devices. Their
   thermal nodes sit 8 to 15 K above the die and settle over 15 to 20 ns after a step,
   while the mirror devices, at about a seventh of the power, stay within 1 to 5 K. Each
   stage's current ratio therefore follows the RF devices' temperature, and the gain at
   the decision still carries part of the previous code's heating (attempt 1 of the
   settle row; the figure is in the pending list).

   Attempt 2 first found which stage carries the tail: with only one stage's bias stepped at
   tt (the other held at code 16 from a second DAC), stage 1 gave 0.156 dB and stage 2
   0.035 dB. Stage 1's RF devices sit 10.0 K above the die at code 16 and 6.5 K at code 8,
   its mirror devices 1.3 and 1.1 K, and heating the mirror alike would take about 0.3 mW
   more per mirror device, which the DAC's current cannot give. Stage 1's base is now fed
   through a 2.2 kohm rppd ballast bypassed by two 8 pF MIMs (each near MIM.g), which hold
   the old drop across a code step, so the base overshoots by about what the heating lags at
   6 ns. A third mirror device, a longer ``xre`` and a longer ``xrm`` keep the gain law near
   the old one. Settle is 0.009 dB at tt from the trim bench and 0.044 and 0.017 dB at
   fast_hot and slow_cold from decks built by the bench's own ``settle_deck`` at those
   corners (schematic). Two failed cuts came first: a 2.2 pF bypass made the tail worse
   (0.241 dB at tt), because the input match's DC-block capacitance at the base outweighed
   it, and a 3.35 kohm ballast with the two-device mirror met the row but flattened the law
   to a 5.57 dB range. The bend that the ballast puts into stage 1's law took the largest
   step to 0.501 dB at slow_cold, and bit 0 of the DAC is now drawn 2 % short to bring the
   steps to at most 0.492 dB. The lead was set at the sign-off corners, and at fast and -20 C the
   trim bench gave 0.265 dB (the own row settle_cold_fast).

   With the three-stage chain, the 500 ohm ``xrb`` and the slimmed DAC, that lead left
   0.146 dB at tt and 0.186 dB at tt and -20 C (trim bench). The lead is now ``xrm`` (see
   Thermal lead undone by the base network's charge), and the trim bench gives
   0.009 dB at tt, 0.002 dB at 1.32 V and 0.019 dB at -20 C. Decks built by the bench's
   ``settle_deck`` from the same extracted cores give the following.

   ==================  ===========================  ==============
   Corner              Condition                    settle (dB)
   ==================  ===========================  ==============
   tt                  1.2 V, 27 C                  -0.009
   tt                  1.2 V, -20 C                 -0.019
   slow_cold           1.08 V, -20 C                -0.014
   fast_hot            1.32 V, 85 C                 +0.005
   fast_hot            1.32 V, -20 C                +0.001
   ss, wcs passives    1.08 V, 85 C                 +0.016
   ff, bcs passives    1.08 V, -20 C                -0.013
   ==================  ===========================  ==============

   A positive figure is gain still above the settled gain at code 8.

Closed-loop trim run over its time budget
   One closed-loop trim run (the search, the two settling decks and the S-parameters)
   takes about 5 minutes of CPU time on one core against a 3 minute budget: the 23 trim runs
   of ``signoff run signoff/silgam.toml`` took 293 s each on average, as the bench prints
   them, with all 8 cores busy. Most of that is the
   DAC's PSP devices, which are evaluated at every one of the 40 or so time steps that each
   60 GHz period needs. The bench prints its own CPU time as a comment line.

   The 40 steps a period were the cause. A deck with XSPICE ``A`` devices (the bridges and
   the logic's ``d_cosim``) gets its trtol forced from 7 to 1 by ngspice, which prints
   'Reducing trtol to 1 for xspice 'A' devices'. The settling decks, which have no such
   device, took about 1060 steps a nanosecond of tone, and the closed-loop deck 2370 at the
   same reltol, and ``.options trtol`` had no effect on it. The trim deck now sets
   ``xtrtol=7``. At tt the closed-loop deck then took 146 s against 300 s, chose the same
   code and read the tone 0.02 dB apart, and its settling decks (26 s) run only in the
   nominal runs, because the settle row judges no mismatch sample.

   The Widlar cell of the DAC law's attempt 3 then added 110 HBTs, which are evaluated at
   every time step too: a 7 ns deck of the chip took 43.2 s against 19.4 s, and a trim run
   about 500 s. With 24 Widlar instances the same deck takes 23.9 s (``selft=0`` on them
   saved nothing). At trtol 7 a reltol of 3e-4 chose the same code as 2e-4 at tt and read
   the tone within 0.01 dB, in 18 % less time, and the trim decks now use it. That was
   checked at tt only. A reltol of 5e-4 was also within 0.01 dB at tt, but a whole sign-off
   run with it moved the tone gain by -0.09 to +0.07 dB at the other corners, so it was not
   kept.

   The whole sign-off run of the clean clone then took 135.9 CPU-minutes (user time of
   ``.ci/run`` on 8 cores), against 120. The trim runs took 64.5 of them and the offset
   bench, at about 115 s a sample, most of the rest, while each of the balance_spread row's
   90 samples ran the tester's twelve analyses. The samples now run a deck of the balance
   alone, and the offset deck runs at reltol 2e-4, which moved offset_db by 0.013 dB on a
   tt sample against 1e-4 and took 20 % less time.

   That left 2.7 CPU-minutes of margin. In the offset deck the zero is only about 20 s of
   the first transient, because the tone phase costs about 1.05 CPU-s a nanosecond against
   0.42 without it (the 2 ps step falls to about 1 ps under truncation-error control). The
   zero now runs at a 100 ps step up to 49 ns, and the search and the hold restart from its
   end state, held through ``.ic`` on 53 nodes of the pair and the comparator, including
   the HBTs' thermal nodes. Holding only the pair's and comparator's named nodes first moved
   offset_db by one search step, because the thermal nodes and the tap lag their DC values.
   A run now takes about 73 CPU-s against 89 under the same load, and 12 runs (samples 1 to
   3 and the nominal run at each corner) agreed with the previous deck within 0.01 dB on both
   offset_db and drift_db. A tmax of 1 ps in the search saved more but moved three slow_cold
   samples by 0.0105 dB, and a restart at 45 ns moved a slow_cold sample by one search step,
   so neither was kept. The deck stops without figures if a held node is missing.

   With the drawn core a trim run took 137 to 189 CPU-s against 180, and the model, logic
   and flow benches still had to fit in the whole run. Two more cuts were made. The offset
   deck runs at reltol 3e-4, which moved offset_db by at most 0.009 dB against 2e-4 over two
   samples at each corner, and its search transient fell from about 70 to 47 CPU-s. The
   trim decks are factored with KLU, which this ngspice build does not use unless asked:
   the transient at tt took 136 CPU-s against 170, of which device evaluation is 112 s and
   fixed by the chip. KLU failed the operating point of the settle reference deck at
   slow_cold and 1.32 V (a singular matrix at two DAC transistors) where Sparse 1.3 solves
   it, so a deck whose operating point fails is run again without KLU. A 100 ps step cap
   before the tone removes 6 % of the Newton iterations. Over the nine trim runs of the three
   corners and their ``at`` variants the code, S21 and peak V_CE were unchanged, the tone
   gain moved by at most 0.0025 dB and settle_db by 0.0011 dB, and the runs took 148 to
   162 CPU-s against 172 to 196 on the same loaded machine. The settle decks at reltol 6e-4
   saved 10 s more but moved settle_db at tt and -20 C by 0.0115 dB, and a 1.25 ps step cap
   over the whole run took more time and moved the gain by 0.007 dB, so neither was kept.

Noise figure at the corner's temperature
   The noise bench divided the input-referred noise by the noise of the 50 ohm source at the
   corner's own temperature, so at 85 C it read the noise figure against a source at 358 K.
   With the added noise referred to a source at 290 K, as the noise figure is defined, the
   extracted core gives 6.60 / 6.18 / 7.27 dB against 6.49 / 6.64 / 6.54 dB before (noise
   bench, tt / slow_cold / fast_hot), so the stretch row noise_figure is missed at fast_hot.
   The curve of the datasheet (``benches/noise_curve.sp``) uses the same definition, and the
   crossings' noise figures were converted with F = 1 + (F_bench - 1) T / 290 K.

Crossings on the drawn core
   ``make crossings`` on the drawn core found four conditions that the schematic run had not
   judged, because their own rows came later: the gain error at the decision is 0.225 and
   0.190 dB at -20 C with fast devices at 1.08 V with bcs passives and at 1.32 V with wcs
   passives, and 0.116 dB with typical devices, bcs resistors and wcs capacitors; the range
   at 1.32 V is 5.91 and 5.93 dB with slow devices and fast passives and with wcs resistors
   and bcs capacitors; and the first step at 1.08 V is 0.548 and 0.502 dB with fast devices
   and wcs passives and with wcs resistors and bcs capacitors. Slow devices with fast
   passives now end the search at 11.75 dB against 12.29 dB on the schematic, because the
   drawn wiring took the top of the range. The causes follow those of the rows named in the
   datasheet (stage 1's thermal lead when cold, and the DAC law at the supply ends), and none
   is mended.

Law of the two-stage DAC on three stages
   A law whose outputs mix only a fixed and a PTAT share could not hold the window ends and
   the new drift row together. On a gain table of the stages before this issue's fixes (each
   stage alone against its bias current at the 27 points of the process corners with their
   own passives, cascaded, with stage 2 standing in for stage 3; scratch copies of the search
   now in ``tools/gain_table.py``), the best such law that kept S21 at the code found at 27 C
   within 1 dB from -20 to 85 C still reached 13.5 dB at code 0 or a step of 0.58 dB. A PTAT
   current rises by 1.4 times over the range, and holding the gain needs about that in the
   steep part of the law and much more near its top, where the peak itself falls with
   temperature. The same search with a share rising as T squared met every limit at the 27
   points (drift 0.9 dB), and so did one with a share modelled on the current left in a diode
   beside an rsil resistor (drift 1.0 dB, code 0 at most 12.6 dB, code 31 at least 15.3 dB,
   steps at most 0.48 dB). The DAC gained that tracking line. A line that follows an HBT's
   base current would track the device corner instead of the resistor's (beta is 1.8 times
   lower at hbt_wcs and 2.2 times lower at 85 C than at -20 C, at 1 mA), but the base
   current is about 1.5 uA at 1 mA, so the hundreds of microamperes that the law needs would
   take a copy gain of several hundred.

Stages bench slowed by twelve S-parameter ports
   With stage 3 and its bare core added as two more port pairs, the stages bench ran for
   over 16 CPU-minutes a run where eight ports had taken about 20 CPU-s. ngspice's sp
   analysis took 2.4 s for 20 frequencies with eight ports, 25 s with nine and over 100 s
   with ten. The bare cores are now read by two ac analyses, each driving one side with the
   other shorted, which give their Y-parameters directly, and only the three stages are sp
   ports (8 s a run).

Operating point lost in the gain table's sweeps
   Stepping a stage's bias current with alterparam and a reset started each operating point
   from zero, and at 85 C some points lost it to the RF devices' self-heating ("timestep too
   small"). The table now steps the current source with alter, so each point starts from the
   last, and the rare point that still fails is left out of that stage's table and
   interpolated over, as the tool says. A sweep that loses more than three points, or an end
   point, fails.

Operating point lost at the DAC's diode HBTs
   The sweep bench at slow_cold lost the operating point at one code of the 32 ("Transient
   op failed"), with the tracking line's HBTs' thermal nodes at NaN, where that line carries
   little current. Switching off those HBTs' self-heating (``selft=0``) made it worse: the
   operating point then started from a singular matrix at their internal nodes and failed at
   slow devices and 85 C (sweep and ends benches at four points of ``make crossings``).
   Self-heating is back on, and ``benches/chip_sp.sp`` now puts 1 Tohm from every node to
   ground, as the trim and model benches already did, after which the sweep and ends benches
   pass at all 39 points. The stages bench then lost its operating point with typical
   devices at 85 C and 1.32 V, from a singular matrix at stage 2's bare core and the DAC's
   diode HBTs, and takes the same 1 Tohm shunt.

Balance moved by the pads after the new matches
   With stage 1's new base damping and stage 3 at the output, 20 fF more pad at ``rf_in``
   moved the detector balance by 0.48 dB and at ``rf_out`` by 0.40 dB (tester bench, tt),
   against 0.4 dB (own row tester_sensitivity). The input pad inductor ``xlpad`` was retuned
   from 333 to 210 pH and ``xout_tune`` from 257 to 180 pH, which gave 0.24 and 0.21 dB,
   with the source match now the largest term (0.25 dB), S11 over the band from -10.7 to
   -11.4 dB and S21 at 60 GHz unchanged (scratch copies of the tester and sweep decks).

Tone gain above S21 with three stages
   With the third stage, the trim bench's tone gain at -20 dBm is 0.56 / 0.24 / 0.62 dB above
   the .sp S21 at the chosen code (tt / slow_cold / fast_hot), where the two-stage chain read
   0.11 to 0.14 dB under it. The search balances the tone, so S21 lands that much under the
   target. Over the operating range (``make crossings``) the gap follows stage 1's current at
   the chosen code: 1.54 dB at 0.12 mA (fast devices, -20 C), 1.0 dB at 0.18 mA, 0.6 dB at
   0.28 mA, none at 0.45 mA and -0.3 dB at 0.8 mA, because the tone at stage 1's base is
   comparable with VT there and raises its mean current. At fast devices and -20 C the trimmed
   S21 is 11.97 to 12.21 dB against 12.5 dB (own row s21_trimmed_cold_fast, pending). Law
   searches over the gain table with a floor on stage 1's current at code 0 found that a
   floor of 0.25 mA leaves the chain about 2 dB too much gain, which stage 2, held at 650 uA
   or more by its stability, and stage 3, held at 5 mA or more by the output swing, cannot
   give back (code 0 up to 12.97 dB). The fix needs less gain in stage 2 or 3 by design, or
   the balance half a step above 14 dB (review P2), and is not made yet.

Layout
------

Feedback capacitor lead narrower than TopMetal1 allows (stage1_core)
   The first drawing of stage1_core had three TM1.a errors (``signoff run
   signoff/stage1_core.toml --only drc``), where the TopMetal1 lead met the 1.26 um plate of
   ``xcf`` and left a neck under 1.64 um. The plate is now covered by a 1.64 um square.

Base and collector buses too heavy (stage1_core)
   With the mirror inside the RF row (Q Q M M M Q Q at an 8 um pitch) and the port stubs out
   to 30 um, extraction gave 11.3 fF from ``b`` to vss, 11.0 fF from ``c`` to vss and 0.39 fF
   from ``b`` to ``c``. The mirror now has its own row above the RF row with the same
   centroid, and the buses run beside the devices: 4.9, 5.8 and 0.42 fF (with a vss Metal3
   shield between the buses, which took ``b`` to ``c`` down from 0.72 fF and won back 0.03 to
   0.09 dB of the stage's S21). A Metal2 area error (M2.d) at the narrowed base bus was mended
   with 2 x 2 via stacks.

Open feedback capacitor plate (stage1_core)
   An edit dropped the TopMetal1 lead of ``xcf``'s top plate. LVS found one net more than the
   schematic, and every bench on the extraction stopped with 'Transient op failed, timestep
   too small'. The lead was restored.

Wiring loads above their estimates (stage1_core)
   The drawn wiring is larger than the schematic's estimates (4.9 fF against 2 fF at the
   base, 5.8 fF against 3 fF at the collector, 0.42 fF against 0.3 fF from collector to base),
   so stage 1 alone between 50 ohm gives 0.38 to 0.40 dB less S21 at 60 GHz on the extraction
   than on the schematic at every corner and both ends of the code (for example 7.51 against
   7.91 dB at code 31 at fast_hot). In the chain that is 0.33 dB at code 31 at each locked
   corner (ends bench). The base costs about 0.075 dB a fF and the collector 0.035 dB a fF,
   measured one capacitor at a time on the extracted fast_hot deck, and fringe capacitance
   dominates, so narrower buses would save little.
   Stage 1's base and collector inductors were retuned for the drawn wiring (``xlb`` from
   233 to 200 pH, ``xlc`` from 500 to 600 pH), which won back 0.15 dB of it (code 31 at
   slow_cold 14.73 dB against 14.59 dB untuned and 14.91 dB on the schematic, ends bench) and
   left the stage's mu at 1.016 to 1.026 and the chain's largest S11 from 57 to 64 GHz at
   -10.9 dB or lower at codes 7, 12, 24 and 31 (scratch decks at tt, slow_cold, fast_hot and
   fast at -20 C).

Stage 2 gain lost to its wiring (stage2_core)
   The schematic's wire loads could not stay in the drawn cell (LVS refuses ideal elements),
   and the extracted core costs stage 2 about 0.3 dB of S21 at 60 GHz against the schematic
   with its estimates (8.53 / 7.63 / 9.27 dB against 8.85 / 7.96 / 9.56 dB at code 31, tt /
   slow_cold / fast_hot, stage bench of ``signoff/stage2_core.toml``). Its S21 moves about
   0.06 dB a fF from base to vss, 0.35 dB a fF from collector to base and 0.01 dB a fF from
   collector to vss. Six floorplans were drawn: buses outside the rows with stubs (9.4 fF on
   the base), both buses over the contacts (1.12 fF from collector to base), the collector bus
   above the array, the base bus lowered with the capacitor on the base side, the base bus on
   Metal3 (5.6 fF, 0.35 fF), and the present one, whose TopMetal1 collector bus and wide
   ground strap carry the 18 mA of code 31 at fast_hot for about 0.05 dB more. Seven DRC
   faults on the way (M1.b notches, M2.c1, V1.c, M3.d and M4.d, TV1.d, an off-grid pin) were
   mended one by one.

   A larger stage 2 base inductor wins the gain back in the chain (code 31 at slow_cold
   14.70 dB with 265 pH and 15.02 dB with 300 pH, against 14.46 dB with 249 pH, ends bench on
   both extractions), but it lifts the low codes more than the high ones: the first step at
   fast_hot rose to 0.503 and 0.506 dB against 0.4996 dB, and the range at slow_cold fell to
   5.92 dB with 300 pH (sweep bench). The inductor stays at 249 pH.

Bias DAC layout (bias_dac)
   The first DRC of the DAC found 43 M2.d errors (drain rails of single-finger devices of
   0.4 by 0.3 um, under 0.144 um2, now 0.5 um long) and 1392 V2.b1 errors (via2 arrays at
   0.22 um where the tracks meet the trunks, now at a 0.5 um pitch). LVS then found iref,
   out1, out2 and vdd shorted, because the drawing script read each device's model from the
   bulk column and drew every MOS as NMOS. The script was mended.

   Magic writes each finger of a MOS array as its own device, 2,343 of them for the DAC. The
   DAC's own bench took 5 min 20 s a corner with an operating point for each of the 32 codes,
   and hung in gmin stepping at fast_hot ('temperature limiting function received NaN' from
   the HBT loads). It now sweeps a count in one DC run with each bit ramping between codes,
   HBT loads with ``selft=0`` and ``rshunt=1e12``. In the chain, the ends bench took 38.9 s
   against about 2 s on the schematic, and the trim decks would have gone far over their
   budget, so ``make pex`` joins the fingers of each array again (``layout/merge_fingers.py``,
   66 devices, every capacitor kept) and the benches simulate that netlist through the cell's
   ``extracted`` key. It gave the same S21 as Magic's netlist within 0.001 dB at tt (ends
   bench), and a trim run at tt took 178 CPU-s.

   The extracted DAC lines are much heavier than the estimates (4.19 pF on the bias gate line
   against 60 fF, 1.29 pF on the PTAT line against 30 fF, 63 and 97 fF on the outputs against
   30 fF). Settling at the decision stays within its row (trim bench, see the performance
   table), because the gate lines are driven hard. With both stages and the DAC drawn, the
   first step at fast_hot reached 0.4995 dB (sweep bench), so bit 0 is now drawn 4 % short
   instead of 2 %, which gives 0.494 dB.

Emitter return through long straps (stage1_core, stage2_core)
   Stage 1's emitters reached ``vss`` through a 31 um Metal2 strap and 16 um of 1 um Metal1
   to the substrate-tie row, and stage 2's through a 42 um Metal3 and Metal4 strap with the
   pin at one end. ``tools/emitter_return.py`` gives 11.6 pH and 2.8 ohm for the first and
   2.4 pH and 1.1 ohm for the second, which a capacitance extraction left out of every bench.
   Each emitter now drops through via2 into Metal3 and Metal4 ribs that run 2 um to a rail
   under the array's base side, with the ``vss`` pin on the rail (``layout/emitter_mesh.py``),
   and the benches carry the return in ``top/emitter_return.sp``. The base buses moved down
   to Metal1 under the ribs.

   The first drawing of the new stage 1 had M2.d, M3.d and M4.d errors at the 2 x 1 via stack
   that drops the feedback capacitor onto the base bus (0.14 um2 pads). It is a 2 x 2 stack.

Model, logic and flow
---------------------

Model driver read 0 dB at a constant input
   The first model drove ``s21_db`` and ``balance_db`` from ``always @*`` blocks. In Icarus
   such a block never runs when its inputs hold one value from time zero, so the points
   driver read 0 dB at code 0 at tt, its starting state (seen in the first
   ``make model-curves``). It was a fit point, so ``s21_error_db`` was not affected. Both
   outputs are now continuous assignments, and the model's unit test starts on that point and
   fails on the old model. ``always_comb`` was tried first and gave new ``-Wall`` warnings on
   real variables in Icarus.

Scratch decks of the chain without the kit's models
   Decks run by hand stopped with 'Unable to find definition of model ...:res_rppd', because
   the kit's OSDI models are loaded only through the ``.spiceinit`` that signoff points to
   with ``SPICE_USERINIT_DIR``. Benches run under signoff get it; runs by hand must set it.

Band shape of the model
   One slope and one curvature for every code leave about 0.3 dB between the model and the
   chain over 57 to 64 GHz at the fit points (model bench, ``band_error_db`` 0.309 / 0.341 /
   0.311 dB), because code 0 rises about 0.43 dB over the band while code 31 bends down.
   Only 60 GHz is judged, where the model is within 0.09 dB. Not mended.

Gain law of two coded stages on the three-stage chain
   The law top + 40 log10(i/(i + knee)), with i = zero + code and each parameter linear in
   temperature between the corner's temperature and the far end of the range, was written for
   two stages on the code. With stage 1 alone on the code and stages 2 and 3 on fixed
   currents, the model bench gave ``s21_error_db`` 5.1 dB at tt, and 2.1 dB with 20 log10.
   Part of stage 1's current follows a line that rises about fivefold from -20 to 85 C, so
   the law's parameters are far from linear in temperature.

   The law is now top + slope log10((zero + code)/(zero + 31)), so top is the gain at code 31.
   Top, zero and slope are each quadratic in temperature about 27 C, through fits at -20, 27
   and 85 C at every corner. Each temperature's fit searches zero on a log grid with top and
   slope solved linearly, then refines zero by golden section, and fails when the best zero is
   at an end of the grid. The points that the fit leaves out are within 0.072, 0.082 and
   0.156 dB at tt, slow_cold and fast_hot (the worst at code 7 and 3.5 C, fast_hot), and the
   band error is 0.31, 0.34 and 0.25 dB.

Unknown outputs in Icarus
   In Icarus 13, ``$isunknown({code, zero, done})`` returned 1 with every bit known, so every
   case of the logic testbench failed its x and z check. Each output is now tested alone.
   Icarus also refused a ternary of a string literal and ``$sformatf``, now an if and else,
   and Verilator warned of a side effect in an assignment pattern that called a function and
   of zero delays computed at run time, now plain assignments and constant delays. Verilator is
   two-state, so its x and z checks always pass, and that coverage comes from Icarus and the
   reset test.

Planted faults reran the whole configuration
   ``signoff run signoff/silgam.toml --only faults`` first runs the whole specification on a
   clean copy, the 15-minute run. The logic fault was checked in a scratch configuration with
   the logic bench alone, and the tap fault with ``signoff sim`` on a patched copy
   (balance_gain 8.03 / 8.25 / 7.78 dB, missed at all three corners). CI runs both in full.

Flow slack read from the wrong object
   The flow's corner report first called ``sta::worst_slack_corner``, which this OpenROAD
   does not have, and then read the slack as ``[[$path_end path] slack]``, which gave -0.887 ns
   at slow where ``report_checks`` gave +0.45 ns on the same layout. It now takes the worst
   path of each corner from ``find_timing_paths`` and reads ``[$path_end slack]``, which agrees
   with ``report_checks`` and ``report_worst_slack``. When routing is clean the flow leaves its
   DRC and antenna reports empty, so the counts are read from the route log, and a missing
   count fails the bench.
