Design review
=============

This table keeps every finding on the VCO pair plan with the run or test that
covers it. R1 to R11 are the findings of the first design review of the plan.
R12 and R13 were found while the delay cell was sized. S1 and S2 are the cases
of the second review of the plan (issue 6), and C1 onwards the findings of the
review of the changed plan (doc/architecture.md). Where a row says a later step
adds the test, the step is that of the plan's order of work.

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
     - td = eta C Vsw / I with eta fitted from an ngspice ring run.
     - First fit at tt in reports/ring.md (``make ring``): eta = 0.457 with
       C = 127.7 fF by AC injection, held against 126.2 fF from the sum of the
       device capacitances. The ring reaches 0.126 V of single-ended swing at tt
       against the 0.3 V target. The ring_f0 proof within 25% comes with
       alsize size (step 3), the freq bench at ss_cold_high with step 4.
   * - R2
     - The amplifier outputs cannot reach the gate voltages needed at sf and ss
       at -40 C.
     - high
     - An NMOS common-source output stage on both amplifiers. The vbp floor has
       moved with R12: vbp must now reach 0.114 V at sf_cold.
     - bias_dc bench at sf_cold, ss_cold, fs_cold and fs_hot (step 2, with
       vco_replica_bias and vco_control). The required vbp is in
       reports/load_width.md and reports/ring.md.
   * - R3
     - The replica loop cannot settle within the 2 us start-up.
     - high
     - Preset vbp from a diode-connected replica of the vbp device; compensate
       at the cold corners, check at the hot ones.
     - Loop-gain bench at ss_cold, sf_cold, fs_hot and ff_hot_low (step 2); the
       start bench at ss_cold over 20 samples (step 4).
   * - R4
     - The figure definitions break on a negative tuning gain and on identical
       VCOs.
     - high
     - Magnitudes for Kvco and the span; the frequency difference floored at
       the bench's resolution.
     - Figure tests of the tune and supply benches (step 4).
   * - R5
     - The current budget under-scales the hot corner.
     - high
     - Budget set at tt and scaled by 1.7.
     - The converter and replica currents against the budget (step 2), the freq
       bench at ff_hot (step 4). The delay cell's share so far: four cells draw
       5.24 to 5.73 uA at a fixed 1.4 uA tail current over the eight corners
       (reports/ring.md).
   * - R6
     - ngspice drops the temperature coefficient of res_xhigh_po.
     - high
     - res_high_po in the converter; res_xhigh_po only in dividers, with the
       card's coefficient applied in own runs.
     - The res_tc deck in tests/cases (step 2). Open as
       alsize:model:res_xhigh_po_tc in signoff/pending.
   * - R7
     - Two planted faults escape LVS as first planned.
     - medium
     - ports_swapped exchanges vbp with vbn_int; load_width_past_tolerance moves
       one load's whole W by 1.5%.
     - Both are [[fault]] entries on the delay cell and are caught by
       lvs:vco_delay_cell in every CI run: vbp lacks its pfet gates, and xd1 is
       W = 2.03 against 2 (doc/vco_delay_cell_layout.rst).
   * - R8
     - Phase noise of -90 dBc/Hz is likely out of reach within 40 uA.
     - medium
     - The stretch row stays, measured and printed. See also S2.
     - .noise run against the pnoise bench (step 8). Open as
       alsize:stretch:phase_noise.
   * - R9
     - The area plan left nothing for the middle column.
     - medium
     - VCO blocks of about 85 by 85 um and an area estimate from alsize size.
     - The delay cell is 11.71 by 18.855 um (220.85 um2, signoff's
       vco_delay_cell.area_um2). The estimate comes with alsize size (step 3),
       the area row with the pair layout (step 5).
   * - R10
     - CI run time on 2 cores.
     - medium
     - Benches from the DC solution, fixed period counts, at most 35 minutes of
       benches on 2 cores.
     - First green CI: see the run-time section below.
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
     - The signal devices alone put about a third of the planned 100 fF on an
       output, and that part changes with bias, so f and eta would move with
       the corner.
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
     - The pnoise bench (step 8); open in the reason of
       alsize:stretch:phase_noise.

Run time
--------

The first green CI ran ``.ci/run`` on a clean clone of main.
