Design review
=============

This table keeps every finding on the VCO pair plan with the run or test that
covers it. R1 to R11 are the findings of the first design review of the plan.
R12 and R13 were found while the delay cell was sized. S1 and S2 are the cases
of the second review of the plan (issue 6), C1 onwards the findings of the
review of the changed plan (the project's copy of VCO pair architecture), D1
onwards those of the review of the plan as the bias blocks changed it, and F1
to F5 those of the review of the load change, with the items that review
measured. W1 to W5 are the findings of the review of the plan as the weak-diode
cell and the folded buffer changed it. Where a row says a later step adds the test, the step is that of the
plan's order of work.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - row
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - R1
     - td = C Vsw / I puts the ring about 1.7 times too fast, because the stage
       settles like an RC stage and never reaches the full swing.
     - high
     - td = eta C Vsw / I with eta fitted from an ngspice ring run. alsize fit
       runs the fit ring at each table condition and takes C from the
       tables, so that eta also carries what the table model of C leaves
       out. alsize size sets the tail current for f0 from it.
     - First fit at tt in reports/ring.md (``make ring``): eta = 0.457 with
       C = 127.7 fF by AC injection, held against 126.2 fF from the sum of the
       device capacitances. With C from the tables (103.95 fF) ``alsize fit``
       gives eta = 0.561 at tt. The proof (``alsize verify``, run by
       ``make test`` in every CI run, reports/proof.md) holds the predicted
       f0 of the sized schematic ring within 25% of ngspice; its run of
       2026-12-20 gave 9.133 MHz predicted against 9.188 MHz. tests/size.test
       (size-eta-hand, size-frequency-hand) holds the model against hand
       calculations. The freq bench at ss_cold_high comes with step 4.
   * - R2
     - The amplifier outputs cannot reach the gate voltages needed at sf and ss
       at -40 C.
     - high
     - An NMOS common-source output stage on both amplifiers. The vbp floor has
       moved with R12: vbp must now reach 0.114 V at sf_cold.
     - ``make bias-dc`` (reports/bias_dc.md) at sf_cold, ss_cold, fs_cold
       and fs_hot with V_int at 0.45, 0.5 and 0.55 V: X within 2 mV of
       0.8 VDD and the replica's low level within 5 mV of 0.7 VDD, with the
       pass gate and vbp above their floors. The output stage trims the
       current of a diode on its output node, so neither output can rail
       (doc/architecture.md, section Control converter). The same two
       bounds are own signoff rows (converter_x_error, replica_level_error)
       on the extracted cells in every CI run. alsize size sizes the vbp
       device so that its VSG stays 45 mV below the preset diode's at ss and
       sf at 0.9 V, -40 C with the lowest control input, and stops when the
       pass gate's need lies less than 30 mV above its floor there
       (``alsize size`` of 2026-12-20: vbp 47 mV above its floor at sf, the
       pass gate 70 mV above its floor at ss; tests/size.test,
       size-load-first and size-load-second). At sf with V_int at 0.45 V the
       sizer puts vbp at 0.128 V over a floor of 0.081 V and the pass gate at
       0.107 V over 0.027 V, where ``make bias-dc`` on the sized cells finds
       0.136 over 0.094 V and 0.107 over 0.043 V.
   * - R3
     - The replica loop cannot settle within the 2 us start-up.
     - high
     - Preset vbp from a diode-connected replica of the vbp device; compensate
       at the cold corners, check at the hot ones.
     - ``make loop`` (reports/loop.md): both loops at the eight corners,
       opened at the amplifier's input and at its common-source stage, 45
       degrees or more at both; the case bias-loops-margin of
       tests/bias.test holds the same bound at ss_cold, ss_cold_high,
       sf_cold, fs_hot and ff_hot_low in every CI run. The start bench at
       ss_cold over 20 samples comes with step 4.
   * - R4
     - The figure definitions break on a negative tuning gain and on identical
       VCOs.
     - high
     - Magnitudes for Kvco and the span; the frequency difference floored at
       the bench's resolution.
     - tests/figures.test holds the tune bench's arithmetic (benches/tune_post.tcl)
       on made-up frequency sets: straight lines of both signs, a bowed set
       worked out in the test, sets just inside and just past 1%, kratio with
       the gains in both orders, and missing, repeated and garbled values.
       The supply bench's floor comes with step 4's second part.
   * - R5
     - The current budget under-scales the hot corner.
     - high
     - Budget set at tt and scaled by 1.7.
     - ``make bias-dc`` (reports/bias_dc.md, section Current budget): the
       bias blocks and four cells of one VCO at tt and at ff_hot, with the
       card's coefficient applied to every res_xhigh_po, against the budget
       without the buffer. The freq bench holds the current row at every
       corner on the pair's schematic (26.57 uA at ff_hot, the most), and
       reports/pair_schematic.md splits one VCO's current into ring, replica
       bias, converters and buffer at tt and ff_hot against the budget.
   * - R6
     - ngspice drops the temperature coefficient of res_xhigh_po.
     - high
     - res_high_po in the converter; res_xhigh_po only in dividers, with the
       card's coefficient applied in own runs.
     - The res_tc deck in tests/cases (``make res-tc``,
       reports/res_tc.md): res_high_po follows its card within 0.01%,
       res_xhigh_po misses by 17.2% at -40 C and 16.1% at 85 C, which the
       case res_tc-xhigh-po of tests/res_tc.test keeps as a listed miss.
       Open as alsize:model:res_xhigh_po_tc in signoff/pending. The bias
       benches lengthen each res_xhigh_po by the card's factor.
   * - R7
     - Two planted faults escape LVS as first planned.
     - medium
     - ports_swapped exchanges vbp with vbn_int; load_width_past_tolerance moves
       one load's whole W by 1.5%.
     - Both are [[fault]] entries on the delay cell and are caught by
       lvs:vco_delay_cell in every CI run: vbp lacks its pfet gates, and xd1 is
       W = 2.03 against 2 with the 2/1 diode, 0.43 against 0.42 with the 0.42/4
       one (doc/vco_delay_cell_layout.rst).
   * - R8
     - Phase noise of -90 dBc/Hz is likely out of reach within 40 uA.
     - medium
     - The stretch row stays, measured and printed. See also S2.
     - .noise run against the pnoise bench (step 9). Open as
       alsize:stretch:phase_noise.
   * - R9
     - The area plan left nothing for the middle column.
     - medium
     - VCO blocks of about 85 by 85 um and an area estimate from alsize size.
     - alsize size estimates each cell's area as the sum of its device
       footprints times a packing factor of 1.91, taken from the delay cell as
       first drawn, before alsize size (220.85 um2). On the first sizes it gives
       968 um2 for vco_control (drawn 1163.4 um2) and 1901 um2 for
       vco_replica_bias (drawn 1735.1 um2). On the sized cells of 2026-12-20
       (``alsize size``, signoff run of the same day) the estimates are
       205, 1046 and 1885 um2 against 209.14, 1452.1 and 1735.1 um2 drawn,
       so the estimate reads the converter, whose resistor column sets its
       height, 28% low.
       Four converters and two replica biases take 9278 um2 drawn, against
       the 5,500 um2 the plan leaves for the middle column, and the longer
       converter resistor of the lower tail current added 289 um2 to each
       converter. tests/size.test holds the footprints against hand
       calculations. The area row comes with the pair layout (step 6).
   * - R10
     - CI run time on 2 cores.
     - medium
     - Benches from the DC solution, fixed period counts, at most 35 minutes of
       benches on 2 cores.
     - First green CI: 195 s on two cores, of which signoff took about
       180 s. With the bias blocks (step 2): 225 s on two cores, with
       alsize size and its proof (step 3): 353 s, with the pair's schematic
       and the freq and tune benches (step 4, first part): 1779 s (run-time
       section below). The budget is judged again with the supply and start
       benches and with the extracted pair (step 7). The plan now asks that
       each bench's cost a run be measured and cut and its table kept in this
       row. The rows that the load change adds cost about 6 to 7 s of one
       core a corner for the band runs and 12 to 14 s a sample for the osc
       bench, and with them and the weak-diode cell CI took 2448 s (run-time
       section below). The costs of the other benches a run, and of the start
       bench's noise sources, have not been measured yet.
   * - R11
     - The supply bench's resolution is near its limit.
     - medium
     - reltol 1e-4, a time step of at most T/150, a window that opens once two
       8-period frequencies agree within 0.02%, and 16 periods or more.
     - The ring bench already uses this window (reports/ring.md, 226 or more
       time steps a period). The twin-VCO case comes with the supply bench
       (step 4).

Findings while sizing the delay cell
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - row
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - R12
     - A vbp device of 16/1 or wider leaves the stage gain at the balanced
       point at 1.38 to 1.52 at tt and the cold corners, at or below the
       sqrt(2) that a four-stage ring needs, and the ring settles at 28 to
       69 mV. At the cold corners the diode is off and the wide device works
       nearer weak inversion.
     - high
     - A 4/1 vbp device, which gives 1.84 or more. vbp then falls to 0.114 V at
       sf_cold, which the replica amplifier's output stage must reach (R2). The
       plan is changed.
     - ``make load-width`` (reports/load_width.md), and the own row
       delay_cell_gain (at least 1.414) on the extracted cell at the eight
       corners in every signoff run.
   * - R13
     - The signal devices alone put 36 fF, about a third of the planned
       100 fF, on an output at tt (device sum in reports/ring.md), and that
       part changes with bias, so f and eta would move with the corner.
     - medium
     - An NMOS load capacitor (4/3, gate on the output) on each output, inverted
       over the whole output range. The plan is changed.
     - The capacitance deck of ``make ring``: 127.7 fF by AC injection against
       126.2 fF from the device sum at tt.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - row
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - S1
     - The V_prop converter follows only a few hundred kHz, while the next
       release flips V_prop every reference period. No listed bench would show
       it.
     - high
     - The reference period is stated (VCO A at 8 MHz, 125 ns) and a step bench
       is in the plan's bench table and order of work. The delay cell keeps its
       split tail, which serves both the converter and the fallback of
       switching vbn_prop between two prepared levels.
     - ``make tail-step``: a tail half follows a vbn_prop step through 20 kohm
       to 1% in 18.3 ns at tt with five cells on the line. The converter's own
       step bench comes with vco_control (step 2); open in the reason of
       alsize:cell:vco_control.
   * - S2
     - Phase noise taken from cycle jitter assumes white frequency noise up to
       f0/2 and reads loop-filtered converter noise and flicker noise low.
     - medium
     - The pnoise bench takes L(100 kHz) from the phase spectrum over a long
       record with flicker in the noise sources. The plan is changed.
     - The pnoise bench (step 9); open in the reason of
       alsize:stretch:phase_noise.

Review of the changed plan
--------------------------

One fresh reviewer read only the changed plan and the specification, built a
ring to the plan's stated sizes (not the project's cell) with ideal tails at
tail currents estimated from the plan's scaling rules, and stopped at five
findings. The reviewer read the plan with the figures of the first load-width
run, which was made without the kit's spinit; the plan now holds the rerun's
figures, which differ by a few percent and lead to the same conclusion. The
reviewer's decks were kept outside the project and are not committed.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - row
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - C1
     - A 6/1 diode, which the plan allowed, has 0.298 V of own swing at fs,
       85 C, 1.1 V and 1.72 uA against the 0.330 V target. The replica loop
       rails vbp at VDD and the ring runs at a gain near sqrt(2), and it stops
       at fs, 85 C, 0.9 V near 1 uA.
     - high
     - Already handled in the cell, whose diode is 2/1 (0.379 V and 0.318 V).
       The plan now states the rule as 10% of margin at fs, 85 C, at both
       supplies, with the real tail current.
     - ``make delay-cell-sizes`` prints 0.417 V at 2.4 uA at fs, 85 C, 1.1 V;
       the ring bench holds vbp at 0.929 V below VDD at fs_hot. The replica DC
       at fs, 85 C, 0.9 and 1.1 V with the converter's currents comes with the
       bias_dc bench (step 2).
   * - C2
     - The ring's swing is 2.5 times larger at the hot corners than at the cold
       ones, so its frequency per unit of tail current falls by about 2.3
       times. With the converter's current spread on top, ff_hot_low and
       ss_cold_high span 3.95 times against the 4 times of the f0 window.
     - high
     - Still open. The plan now sets the tail current from ff_hot_low and
       ss_cold_high with 10% to spare, fits eta per corner and weighs s near
       0.25 (3.08 times in the reviewer's ring, with a lowest gain at balance of
       1.71).
     - The project's ring at a fixed 1.4 uA already showed the effect: 5.10
       to 10.02 MHz extracted, swing 0.109 to 0.303 V. At the sized 1.19 uA
       the extracted ring spans 4.51 to 9.23 MHz (signoff run of 2026-12-20,
       reports/ring.md for the schematic). alsize size sets f0 at tt only, so
       the rule from the pair of corners is still to be built. The freq bench
       on the pair's schematic (reports/pair_schematic.md) spans 3.86 MHz at
       ff_hot_low to 14.07 MHz at ss_cold_high, 3.65 times, so f0 misses by
       0.145 MHz at ff_hot_low. No tail current gives 10% to spare at both
       ends of that spread, which would need 3.27 times or less, and the
       extracted wiring lowers every frequency by about 12% (the delay cell's
       ring, 9.19 MHz schematic against 8.10 MHz extracted at tt). The spread
       itself must come down. Open in signoff/pending (f0_a/schematic,
       f0_b/schematic) and in the reason of alsize:command:size.
   * - C3
     - The phase-spectrum method as first written (ten 10 us segments, 100 kHz
       in bin 1) reads flicker FM about 8.6 dB high on synthetic records, and a
       linear fit per segment reads white FM 3 dB low.
     - medium
     - The plan now states the estimator: mean removal per segment, 40 us Hann
       segments with 50% overlap, bin 4, a record of at least 120 us, and the
       expected scatter printed beside the figure.
     - An own test of the estimator on synthetic phase records of known level,
       within 1.5 dB, comes with the pnoise bench (step 9). Open in the reason
       of alsize:stretch:phase_noise.
   * - C4
     - The replica loop gain spreads about 45 times (35 at ss_cold_high, 0.72
       at fs_hot), not 19 times, and a load capacitor on the replica would put
       its node pole at 0.87 MHz at ss_cold.
     - medium
     - The plan now leaves the load capacitor off the replica and adds
       ss_cold_high to the loop's phase-margin corners.
     - ``make loop`` at all eight corners (reports/loop.md), and the case
       bias-loops-margin of tests/bias.test at ss_cold, ss_cold_high, sf_cold,
       fs_hot and ff_hot_low in every CI run. The replica carries no load
       capacitor.
   * - C5
     - The diode-connected vbp preset lands 9 to 10 mV high at the cold
       corners, because it works at a larger VSD than the load, so the ring
       starts about 30% slow (6.76 against 9.90 MHz at ss_cold).
     - medium
     - The plan ran the preset diode at about 1.15 times the tail current.
       The built cell instead sinks twice the scaled tail current out of a
       half-width diode and lets the amplifier source part of it back, so
       the loop can trim vbp at every corner. With the output stage off vbp
       sits 40 to 50 mV below its loop value at the cold corners
       (``make bias-dc``). See D2.
     - The start bench at ss_cold over 20 samples, with the first-period
       frequency against the settled one (step 4).

The reviewer found these changes sound, each with a run of the reviewer's own:
the 4/1 vbp device (the reviewer's ring stops at tt, ss_cold and sf_cold with
16/1 and runs at every corner with 4/1), the vbp floor of about 0.11 V, which a
2/1 NMOS common-source stage still reaches with a gain of 21.6, the NMOS load
capacitor (within 1.081 to 1.124 of a linear 100 fF capacitor in ring frequency
over the eight corners), the vbn_prop step (19.3 ns against the plan's 18 ns),
and the threshold table at sf, -40 C.

Review of the bias blocks' plan
-------------------------------

The plan's sections on the control converter and the replica bias changed with
the bias blocks (step 2). One fresh reviewer read only the changed plan and the
specification, built the converter, the preset and a ring from the plan's
description with sizes of the reviewer's own choosing (the plan gives none for
the amplifiers), and stopped at five findings. The reviewer's decks were kept
outside the project and are not committed. The built cells differ from the
reviewer's in their sizes, so each row says what our own runs of the cells
show.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - row
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - D1
     - The folded first stage runs out of drain room at 1.1 V and 85 C. With
       the reviewer's sizes (pair 10/4, mirror 4/10) the pair's drains sit
       2 to 3 mV above its common source at ff_hot and ff_hot_low at 1.1 V,
       X lies 129 to 136 mV high, and over 100 mismatch samples at tt the
       supply-dependent error of X has a sigma of 4.63 mV against the
       3.17 mV that 36 dB allows.
     - high
     - The built cells already hold the rule the reviewer asks for: a long,
       narrow pair (W/L = 1/24 in the converter, 1/6 in the replica) and a
       narrow mirror (0.42/8), so that the drains sit 0.1 V or more above
       the common source at every corner and both supplies. The supply
       Monte Carlo is not run yet.
     - ``make bias-dc``, section Both supplies at every corner: all eight
       corners at 0.9 and 1.1 V, 0.131 V or more of drain room in the
       converter and 0.159 V in the replica, X within 3.85 mV and a supply
       term of 1.36 mV or less without mismatch (run of 2026-12-20 on the
       sized cells; 3.25 mV and 1.12 mV with the first sizes). psr_mc over 20 tt samples
       with the supply bench (step 4). alsize size predicts from the kit's
       mismatch coefficients that the offsets of the built amplifiers
       (19.5 mV one sigma in the converter and 14.9 mV in the replica bias,
       most of it from the folded stage's PMOS sources) let 22% of typical
       samples meet 36 dB, and that the matched pairs would need 4078 um2
       instead of 115 um2 for 90%. The row stays open, with that prediction
       in the psr row of signoff/pending.
   * - D2
     - The preset floor does not let the ring start, and mismatch can put it
       above the loop value. With sinks of 1.5 times the scaled tail current
       the floor lay 9 to 11 mV below the loop value at the cold corners in
       the reviewer's decks, and above it in 7 (ss_cold) and 16 (sf_cold) of
       200 mismatch samples, where the loop, which can only raise vbp, leaves
       the replica's low level 10 to 342 mV below target. A ring at the floor
       does not oscillate at tt, ss_cold, sf_cold and fs_cold.
     - medium
     - The sinks now draw twice the scaled tail current (xf1, xf2 4/2), and
       xm6 of the replica is 3/8 so that its first stage stays balanced over
       the wider trim. The floor lies 40 to 50 mV below the loop value at the
       cold corners. The plan no longer claims that a ring starts at the
       floor. The reviewer's fix of three times cost 3 uA at tt and left the
       replica 9 mV from its target in our cells.
     - ``make bias-dc`` (floors at sf_cold, ss_cold, fs_cold and fs_hot, the
       replica within 2.94 mV) and ``make loop`` (52.3 degrees or more), both
       on the sized cells of 2026-12-20. The
       preset under mismatch (floor against loop value over 200 samples at
       ss_cold, sf_cold and ss_cold_high) comes with alsize mc, and the start
       bench at ss_cold over 20 samples with step 4.
   * - D3
     - Rings at the cold corners stop under mismatch even with the replica
       loop settled: 2 of 60 at ss_cold and 2 of 40 at sf_cold in the
       reviewer's rings, so one of 20 start samples fails with a chance of
       about one half. A wider vbp device (8/2) left 15 of 40 rings below
       20 mV.
     - high
     - The weak-diode cell of the load change (VCO pair architecture, section
       Load sizing across the PMOS threshold spread), which had the most stage
       gain of the three cells in the plan's study, with the ring's error band
       against vbp held against 4 sigma of the replica loop's offset and of
       the preset. The cell is built and sized (``alsize size`` of
       2026-12-21), and its stage gain at balance on the extracted cell is
       1.930 (ff_hot_low) to 2.211 in the first whole signoff run of the
       weak-diode cell, where the first sized cell had 1.78 at sf_cold. The
       fix does not meet its rows yet. Open in the reason of
       alsize:command:size.
     - The error-band row delay_cell_band and the Monte Carlo row
       vco_running both miss (Measured with the review, below), and both
       stand as stretch rows. With the folded output buffer (Output
       buffer) the start bench on the pair's schematic (signoff sim of
       2026-12-21, 20 samples at ss_cold) starts every sample of VCO A, 4 of
       them after 2 us (2.089 to 2.516 us), and every sample of VCO B except
       sample 8, which does not start within 4.1 us of VDD at 90%. With the
       first buffer, in the first whole signoff run of the weak-diode cell,
       1 sample of A and 3 of B never started and 4 of A and 2 of B started
       after 2 us. The bench still runs without the circuit's noise sources
       (F4). With the first cell the same bench (signoff sim of 2026-12-21)
       found 12 of 20 in each VCO that never started.
   * - D4
     - The PMOS compensation capacitors sit in depletion (2.0 to 3.0 fF/um2
       against 7.1 to 7.4 in inversion), so a loop near 300 kHz with a pair
       of 3.2 uS would need about 1.7 pF, 850 um2 per amplifier.
     - medium
     - No change. The built amplifiers run their pairs at 30 to 40 nA, so the
       capacitors are 64 to 96 um2 (outer) and 36 um2 (nested), and the loop
       bench simulates them at their own bias. The cells' areas are in R9.
     - ``make loop`` at the eight corners, with the capacitors as drawn.
   * - D5
     - Numbers that conflicted or seemed to predate the change: a gain of
       1.38 to 1.52 called at or below sqrt(2), the step's settling times, and
       a budget table without the PMOS reference legs, the preset sinks and
       the converters' fixed sinks.
     - low
     - The gain sentence now says below or barely above sqrt(2). The
       settling times are from the built cells with nested compensation, and
       the plan says so. The budget row of the amplifiers names the
       reference legs, fixed sinks, preset, divider and bias branch.
     - ``make step`` and ``make bias-dc`` (section Current budget).

The reviewer found these parts sound, each with a run of the reviewer's own:
the tail's headroom with inputs at 0.72 V and at 0.7 VDD at fs, -40 C, 0.9 V
(0.23 and 0.16 V, tail current within 8%), the output stage that only sources
against a fixed sink (no clipping and at most 0.025% nonlinearity over five
corners with a sink of 1.5 times the tt need), the bias branch (0.54 to 1.67
times its tt current with the card's coefficient applied, within the 1.7
scaling of the budget), the hot-corner trim range (the loop value 65 to 136 mV
above the floor, and 0.21 V below VDD at fs_hot), and the divider taps.

Review of the load change
-------------------------

The shared plan first flipped the delay cell to a PMOS pair with NMOS loads.
One fresh reviewer, given only the requirements and that plan, found the five
faults below by reading and hand calculation (Design review of the VCO pair
plan, section Review of the load change). A schematic study of f against the
tail current then measured the first one, and the plan kept the NMOS-pair
topology with a weak diode and a weaker vbp load instead (VCO pair
architecture, section Load sizing across the PMOS threshold spread). The
study's decks and those of the runs measured with the review are not in the
project. The project's copy of the plan has taken the change, and the
weak-diode cell is built and sized (``alsize size`` of 2026-12-21). Each row
gives the runs on that cell. Rows R2, R12 and C1 above keep the rules and runs
of the first cell (diode 2/1, vbp load 4/1), whose diode and vbp rules the
load change replaces.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - row
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - F1
     - A load past saturation bends f(I) at the cold corners. With the flipped
       cell at sf_cold and 0.9 V the NMOS load's overdrive is 0.94 of the
       switched level, so its conductance at balance goes as sqrt(I), and the
       +-11.4% tuning current puts the middle point about 1.4% of span off the
       chord (the reviewer's square-law estimate). The plan's study measured
       0.61 to 0.84% at the four corners where the flipped cell's load is past
       VDSAT and 0.17 to 0.24% where it is not, and 0.42 to 0.74% at every
       corner for the weak-diode cell.
     - high
     - The weak-diode cell, whose vbp device sets the load at every corner,
       and more stage gain to bring the ring nearer full switching. Neither
       cell leaves much room under 1% once the converter's 0.3% is added.
     - The tune bench on the pair's schematic (signoff rows nonlinearity_a
       and nonlinearity_b, 1% of span at most) reads 0.039 to 0.356%
       (sf_cold), met at all 8 corners, in the first whole signoff run of the
       weak-diode cell (2026-12-21), and 0.127 to 0.527% (sf_cold) with the
       folded buffer (CI run of 28f517a). With the first cell it read 14.04% at
       fs_hot (CI run of 07770e3). The ring bench's f against the tail current over +-11.4%
       (``make ring`` of 2026-12-21, reports/ring.md, schematic) gives 0.59%
       (fs_cold) to 0.78% (fs_hot), with the middle point above the line at
       every corner, where the first cell gave 9.4% with the slope reversed
       at fs_hot in the plan's study. The converter's line stays within
       0.252% (``make bias-dc`` of 2026-12-21, ff_hot_low).
   * - F2
     - The flipped replica's comparator has no headroom at fs_cold and
       ss_cold. An NMOS diode on the 0.27 V tap at fs_cold needs VGS of 0.59
       to 0.66 V with body effect, which leaves -0.03 to +0.04 V for its
       current source at 0.9 V.
     - high
     - None needed for the plan as it is. The flipped cell is not taken, and
       with the NMOS pair kept the replica compares at 0.7 VDD, where the
       NMOS-input amplifier has room (R2).
     - ``make bias-dc`` (section Both supplies at every corner) holds the
       replica amplifier's drain room at 0.9 and 1.1 V at every corner. The
       run of 2026-12-21 on the weak-diode cell gives 0.160 V or more in the
       replica and 0.131 V or more in the converter. With the first cell it
       was 0.159 V or more in the replica (D1).
   * - F3
     - The comparator's own currents would land in the replica. A follower
       current equal to the tail current doubles the replica load's current,
       so holding 0.30 V at tt needs vbn_load above VDD and the ring loads
       fall to about 0.55 of their resistance.
     - high as written
     - As F2, the flipped cell is not taken. The general rule stays, and any
       bias current that flows through the replica must be scaled into its
       devices. In the built replica bias no amplifier current flows through
       the half-cell, whose node rn meets only the input gate and the Miller
       capacitors.
     - replica_level_error on the extracted cells (within 5 mV of 0.7 VDD at
       sf_cold, ss_cold, fs_cold and fs_hot) reads at most 1.739 mV (fs_cold)
       in the first whole signoff run of the weak-diode cell (2026-12-21).
       ``make bias-dc`` of the same day puts the level within 1.703 mV
       (ss_cold, V_int 0.45 V) on the schematic.
   * - F4
     - Benches that start from the DC solution wait on numerical noise. A
       ring at its DC point grows from roundoff, about 24 periods at a stage
       gain of 1.8 (the reviewer's estimate), and a ring with no mismatch may
       not start at all, which costs about 29 CPU minutes over the planned
       points.
     - medium
     - freq, tune and supply keep a fixed imbalance. The start bench is to
       carry the circuit's own noise sources, trnoise currents on the ring's
       output nodes sized from .noise, and nothing else.
     - The start bench's noise sources, with a test of the injected level
       against kT/C, are not built yet. They belong to the issue on supply
       rejection and start-up. The fixed imbalance is in place in freq, tune
       and supply, which hold each ring apart by .ic (benches/pair_point.ctl),
       freq and tune in every CI run and supply under ``alsize sim``. The
       costs of the ring bench's band runs and of the osc bench are in
       section Run time, and the other benches' costs go into R10 once
       measured.
   * - F5
     - A phase-noise bench with noise on the ring's nodes only misses the
       dominant source. The plan's own estimate of -86 dBc/Hz at 100 kHz comes
       from the current noise of the converter and the tail mirrors (R8), so
       such a bench could read -89 to -99 dBc/Hz and pass falsely.
     - low, stretch row
     - Noise sources also on the converter's resistor, pass and copy devices,
       the tails and the amplifiers. The plan's pnoise bench now names them.
     - The phase-noise bench, which is not built yet (stretch row, open as
       alsize:stretch:phase_noise), with its figure within 2 dB of a .noise
       calculation of the converter chain at tt (R8).

Measured with the review
~~~~~~~~~~~~~~~~~~~~~~~~

The review's own runs, on the first cell with its real bias, measured two
failures that the rows above do not hold. The last column gives the runs on
the weak-diode cell, where they have been made.

.. list-table::
   :header-rows: 1
   :widths: 14 30 26 30

   * - item
     - measured with the first cell
     - fix
     - test or run
   * - rings that stop under mismatch, at ss_cold and tt
     - At ss_cold 9 of 20 samples of VCO A and 7 of 20 of VCO B never started
       within 4.1 us, and with 10 new seeds 4 of A and 5 of B did not. At tt
       a ring stopped somewhere in the supply bench in 7 of 20 samples. With
       ideal bias and a 0.3 mV impulse all 40 samples of the same ring at
       ss_cold and sf_cold started within 0.9 us. The project's start bench
       found 12 of 20 in each VCO at ss_cold (D3).
     - The weak-diode cell, with the ring's error band against vbp held
       against 4 sigma of the replica loop's offset and of the preset.
     - The error-band row delay_cell_band (at least 0.4) runs the ring
       bench with vbp offset by -d and by +d, d = 36 mV, four times the
       largest sigma of vbp (8.91 mV at tt) in the vbp_error study (signoff
       sim of signoff/bias_study.toml, 20 samples at tt and sf_cold). On the
       schematic (``make ring`` and signoff sim of 2026-12-21) the ratio at
       -d is 0.052 at tt and ff_hot_low, 0.239 at fs_cold, 0.325 at ff_hot
       and 0.438 at fs_hot, and the ring stops at ss_cold, sf_cold (3e-7)
       and ss_cold_high (1e-5), so the row misses at 7 of 8 corners. At +d
       the ratio is 2.26 to 6.62. The Monte Carlo row vco_running
       (benches/osc.spice, signoff sim of 2026-12-21, schematic, 20 samples)
       with the folded output buffer (Output buffer) misses at sf_cold,
       where only sample 15 stops. Its ring decays at 0.9 V with V_int at
       0.45 and 0.55 V (89.5 and 23.1 mV of late swing against 90 mV). The
       same bench outside CI stops only sample 15 at ss_cold and at tt as
       well, at 0.9 V and V_int 0.55 V (35.3 and 65.3 mV). With the first
       buffer 8, 3 and 1 samples stopped at sf_cold, ss_cold and tt, all
       but sample 15 with the ring running and the buffer's output at a
       rail, and with the first cell 14, 12 and 8 (the osc bench's own
       signoff sim runs on the first cell's netlists, 2026-12-21). Both rows stand as
       stretch rows, with their figures in alsize:command:size.
   * - pair supply rejection at tt
     - 1 of the 13 samples that gave a figure reached 36 dB (13.2 to
       48.6 dB). The amplifiers' offsets against VDD-ratioed targets turn
       into a supply sensitivity of each VCO.
     - The amplifiers' offsets sized against the psr budget, and each VCO's
       own supply sensitivity with the controls at VDD/2 kept small.
     - psr_mc over 20 samples at tt with the supply bench, in a later issue.
       It has not run yet. The prediction of alsize size for the first cell's
       amplifiers is in D1.

Review of the weak-diode cell and the folded buffer
---------------------------------------------------

One fresh reviewer read only the specification and the project's copy of the
plan as the weak-diode cell and the folded buffer changed it, worked cases with
short decks of the reviewer's own (a ring of the fit ring's sizes with an ideal
replica loop, not the committed cells, and not kept), and stopped at five
findings. None is fixed in this change. Each row says where it stays open.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - row
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - W1
     - The preset sits outside the band in which the ring runs. At the cold
       corners the floor lies 49 to 58 mV below the loop's vbp (make
       bias-dc), while the reviewer's ring keeps 40% of its swing only down to
       about -15 mV at sf_cold and ss_cold. At the preset the ring cannot run
       until the loop has trimmed vbp up, which the plan's own rule forbids,
       and the start bench reads 4 late samples of VCO A and one of VCO B that
       never starts at ss_cold.
     - high
     - Not fixed. The reviewer proposes a preset from the weak-load side with
       an output stage that can also sink, or a two-way trim, so that the
       preset sits at the replica's estimate, and a sizing rule that keeps the
       preset and 4 sigma of its floor inside the band. This changes the
       replica bias's output stage and its loop, so it is left to the issue on
       start-up.
     - The start bench at ss_cold over 20 samples with the circuit's noise
       sources (pending rows startup_a, startup_b, duty_a and duty_b), and a
       ring held at the preset at the 8 corners over 20 samples.
   * - W2
     - psr and psr_mc cannot pass and are not judged. delta has a predicted
       sigma of 57.4 mV against the 9.6 mV that 90% of samples at 36 dB
       allow, so about 22% pass, and the supply bench is not in signoff's
       configuration. Sample 15, whose ring stops at 0.9 V at tt, fails psr
       whatever its offsets.
     - high
     - Not fixed. It is the subject of the issue on supply rejection, which
       comes after this one. The amplifiers need less offset per area.
     - psr at 8 corners and psr_mc over 20 samples at tt in signoff (pending
       row psr*).
   * - W3
     - The band is narrower than the replica's own load mismatch. One 2/1
       vbp device of the replica has about 6.4 mV of VSG sigma at 1 uA (the
       reviewer's 40 samples at tt), and its error moves vbp for all four
       ring cells at once, so a band of about 15 mV at the cold corners is
       about 2.3 sigma of that one device. One cell alone 20 mV off still
       runs (ratio 0.94). The narrowest load that the sizing rule takes
       maximises gain and ignores the band.
     - high
     - Not fixed. The reviewer proposes to bias vbp 10 to 15 mV to the weak
       side, where the band is wide (+d keeps 2.3 to 6.6 times the swing),
       with a replica load slightly stronger than the ring's or a target
       swing a little above 0.3 VDD, and to raise the replica's device area
       at the same W/L. Our load study (reports/ring.md) found that longer
       devices at the same W/L lose gain and band, so area at L = 1 um is the
       open choice. Open in the pending row alsize:command:size.
     - The band row delay_cell_band at the 8 corners, and vco_running over
       20 samples at sf_cold, ss_cold and tt without a stop.
   * - W4
     - The two rows cannot show what they claim. d is one 36 mV from 20
       samples at tt and sf_cold (a sigma from 20 samples lies within 0.76
       to 1.46 times its estimate at 95%), it leaves out the preset's floor,
       and 20 clean samples bound a stop rate only below about 14%. Both
       rows stand as stretch rows while they miss.
     - medium
     - Not fixed. d per corner from at least 40 samples of the replica-to-ring
       error and the preset, and the 400-sample Monte Carlo at tt, ss_cold and
       sf_cold, come with alsize mc (pending rows alsize:command:mc and
       alsize:study:mc_long). The stretch rows must lose stretch once they
       pass.
     - A test of d per corner from a known sigma, and make mc-long without a
       stop at the three corners.
   * - W5
     - The buffer has no budget for its duty cycle. It reads 2 to 5 points
       above 50% at every corner (freq bench), about 3.7 ns at 13.65 MHz,
       because c falls through the strong xrc and rises at one tail half,
       which leaves 5 to 8 points for mismatch at ss_cold, and the plan did
       not describe the buffer when the reviewer read it.
     - medium
     - The plan now describes the buffer (section Output buffer). Its rise and fall
       are not balanced yet. The reviewer proposes a symmetric restorer or
       matched inverters, and a duty budget of the systematic part plus
       4 sigma within 10 points.
     - A buffer bench driven by an ideal differential sine at 4 and 16 MHz
       over the 8 corners and 20 samples, and the duty rows of the start
       bench at ss_cold.

The reviewer found these parts sound, each with a hand calculation or a deck
of the reviewer's own: the window product of 2.54 against the 3.27 that 4.4 to
14.4 MHz allows, the diode's share at fs_hot (55 nA of a 0.42/4 diode at
VSG = 0.33 V, 3.3% of the tail), the needed vbp at sf_cold (0.113 V against
0.107 V in make bias-dc), the ring's swing of about half the replica's, the
pair's current with the folded buffer within 40 uA, the psr definition and the
offset model, and the step bench's settling in periods.

Run time
--------

Each CI run below ran ``.ci/run`` on a clean clone of main on 2026-12-20,
limited to two cores with ``taskset -c 0,1``, and ended in SIGNOFF OPEN. The
second run, of commit c11e4f5, added the bias blocks: two more cells through
drc, lvs and pex, the bias_op deck on the extracted cells at four corners, and
the bias benches' test cases in the suite. The third, of commit 372ccf6, added
alsize size: device tables at four conditions, three fits with their ring
runs, the sizing, the proof (``alsize verify``) and the sizer's tests. The
fourth, of commit de9e4fe on 2026-12-21, added the buffer through drc, lvs and
pex, the pair's schematic with the freq and tune benches at all eight corners,
and the tail_width_x4 fault, whose run of the current row takes 8 more freq
runs on one core.
The fifth, of commit 07770e3 on 2026-12-21, added the start bench (20 samples
at ss_cold), the tests of alsize sim, its aggregation and the supply and start
figures, and the corner_minmax_swap fault. It also set the freq and tune
benches' time step to 1/150 of the shortest estimated period less 3% and their
stop time to 38 periods. alsize sim ran on the other six cores of the machine
during that run, which may account for its longer drc, lvs and pex times.
The sixth, of commit ff64ca0 on 2026-12-21, added the weak-diode cell: device
tables and fits at six conditions instead of four and three, the band runs in
the ring deck (which the fits and the proof run too), the osc bench over 20
samples at sf_cold, the folded buffer, and the tail_width_x4 fault judged on
the f0 row. A whole signoff run ran on the other six cores during it.

.. list-table::
   :header-rows: 1

   * - step
     - delay cell only (s)
     - with the bias blocks (s)
     - with alsize size (s)
     - with the pair's schematic (s)
     - with the start bench (s)
     - with the weak-diode cell (s)
   * - whole ``.ci/run``, packages included
     - 195
     - 225
     - 353
     - 1779
     - 1778
     - 2448
   * - ``make test`` (tables, sizing, layout, test suite, proof, signoff)
     - 191
     - 222
     - 349
     - 1776
     - 1774
     - 2444
   * - signoff drc
     - 6
     - 8
     - 8
     - 6
     - 35
     - 14
   * - signoff lvs
     - 2
     - 9
     - 9
     - 7
     - 30
     - 16
   * - signoff pex
     - 2
     - 9
     - 9
     - 7
     - 30
     - 15
   * - signoff spec
     - 161
     - 180
     - 162
     - 1300
     - 1312
     - 1890
   * - signoff faults (four planted faults, then five, then six)
     - 9
     - 11
     - 13
     - 282
     - 274
     - 61

The first run on all eight cores of the machine took 84 s. The pair's benches
now dominate: the tune bench runs seven operating points at each corner, about
4 minutes of one core each, and the freq bench one point at about 40 s. The
rows of the load change add their own cost. The ring bench's band runs add
about 6 to 7 s of one core per corner, and the osc bench takes about 12 to
14 s of one core per sample, 20 samples at sf_cold. With them the sixth run
took 2448 s, 41 minutes of the hour, and its spec check 1890 s. Two later runs
of the same design (commits a0dc908 and 28f517a, documents and report text
changed) ran at the same time as each other on two pairs of cores and took
3118 and 3187 s, their spec checks 2608 and 2580 s, so two such runs sharing
the machine leave only about 7 minutes of the hour. The faults
check fell from 274 to 61 s because tail_width_x4 now runs the f0 row, whose
rings stop at once under the fault. The supply bench with its Monte Carlo
samples comes next, about 2 minutes of one core a run, so R10 stands until it
and the extracted pair run in CI within the hour.
