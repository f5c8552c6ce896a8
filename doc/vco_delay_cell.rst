Delay cell
==========

vco_delay_cell is one stage of the four-stage differential rings. An NMOS input
pair steers the tail current between two outputs, each loaded by a weak
diode-connected PMOS, a PMOS biased from vbp that sets the load, and an NMOS
load capacitor. The
tail is split into two identical halves, one on vbn_int and one on vbn_prop, so
the two control inputs of a VCO have equal gain by construction. The replica
bias sets vbp so that the low level of a fully switched stage sits at
(1 - s) VDD with s = 0.3, and the tail current sets the frequency.

The gate inp drives the device whose drain is outn, so a stage is
non-inverting differentially and a ring of four needs one crossed connection.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - meaning
   * - inp, inn
     - input
     - differential input from the previous stage
   * - outp, outn
     - output
     - differential output to the next stage
   * - vbp
     - bias
     - gate of the vbp load devices, from the replica bias
   * - vbn_int, vbn_prop
     - bias
     - gates of the two tail halves, from the control converters
   * - vdd, vss
     - supply
     - supply of the VCO and the one ground

Devices
-------

All devices are nfet_01v8_lvt and pfet_01v8_lvt. W is the whole width of a
device over its fingers. alsize size sets every width from spec/pair.tcl and
the tables (VCO pair architecture, section Sizing), and the table gives the
sizes of the committed spec (``alsize size spec/pair.tcl`` of 2026-12-21).

.. list-table::
   :header-rows: 1

   * - device
     - type
     - W/L (um)
     - fingers
     - role
     - rule of alsize size
   * - xm1, xm2
     - nfet_01v8_lvt
     - 5/1
     - 2
     - input pair
     - gm/ID of 23 at half the tail current
   * - xd1, xd2
     - pfet_01v8_lvt
     - 0.5/4
     - 1
     - diode loads
     - widest that carries at most 5% of the tail at the switched end at fs,
       1.1 V, 85 C with the highest control input
   * - xb1, xb2
     - pfet_01v8_lvt
     - 2/1
     - 2
     - vbp loads
     - narrowest whose vbp at ss and sf, 0.9 V, -40 C with the lowest control
       input stays 30 mV above the preset's floor
   * - xt1, xt2
     - nfet_01v8_lvt
     - 4/2
     - 2
     - tail halves on vbn_int and vbn_prop
     - gm/ID of 21 at half the tail current
   * - xc1, xc2
     - nfet_01v8_lvt
     - 4/3
     - 1
     - load capacitors, gate on the output, source, drain and body on vss
     - the designer's, about 12 um2

Operating point
---------------

alsize size sets the tail current to 1.300 uA at tt (0.650 uA a half) so that
f0 of the pair with the extracted wiring lies geometrically in the middle of
4.4 to 14.4 MHz at the two window corners. With eta fitted there (0.690 at
ff_hot_low, 0.503 at ss_cold_high) and C from the tables plus 13.7 fF of
wiring, it predicts 4.72 MHz at ff_hot_low and 13.44 MHz at ss_cold_high
(build/predictions.tcl of 2026-12-21), and 8.14 MHz at tt. The replica bias
sets vbp so that the low level of a fully switched stage sits at (1 - s) VDD
with s = 0.3. At the cold conditions the sizer puts vbp 59 mV (ss) and 40 mV
(sf) above the preset's floor, and the diode carries 3.8% of the tail at the
hot condition.

The diode is now a small part of the load, so the vbp device sets the load at
every corner, as it did at the cold ones with the first cell (VCO pair
architecture, section Load sizing across the PMOS threshold spread). The rules
of the input pair and the tails come from the first sizing at 1.4 uA, before
alsize size, whose table look-ups ``make delay-cell-sizes`` prints.

- The input pair works in weak inversion. A 6/1 device at 0.7 uA had
  VGS = 0.446 V and gm/ID = 23.2 /V at tt, so a differential input of about
  0.1 V switches the pair fully. L = 1 um keeps its offset low without a large
  gate, and its gate loads the previous stage.
- The tail halves at L = 2 um have a high output resistance and match the
  converter's NMOS diode, which has their geometry. A 4/2 half at 0.7 uA needed
  VGS = 0.472 V at tt and 0.542 V at ss, -40 C, 0.9 V, with VDSAT of 63 and
  50 mV, and the tail node sits near 0.35 V at the cold corners.
- A narrower vbp device gives more stage gain and needs a lower vbp, which
  leaves the replica amplifier less room above its floor, so the rule is the
  floor's margin. reports/load_width.md keeps the first cell's comparison, in
  which vbp devices of 16/1 and 20/1 gave a gain at balance of only 1.38 to
  1.52 at tt and the cold corners.
- The NMOS capacitor of 4/3 with its gate on the output is inverted over the
  whole output range and carries most of a node's capacitance, so C changes
  little with bias and corner.

Results
-------

The schematic ring bench (``make ring`` of 2026-12-21, reports/ring.md) runs
four sized cells with one crossing at the sized 1.2997 uA tail current, with
vbp from an ideal replica loop, at the eight locked corners. For the error band
the ring's vbp is offset by d = 36 mV below and above the replica's (VCO pair
architecture, section Benches and figures), and the ratio is the swing at the
offset over the swing at the replica's vbp. The swing below is single-ended.

.. list-table::
   :header-rows: 1

   * - corner
     - f (MHz)
     - swing (V)
     - vbp (V)
     - stage gain at balance
     - ratio at -d
   * - tt
     - 9.193
     - 0.143
     - 0.439
     - 2.04
     - 0.052
   * - ss_cold
     - 9.885
     - 0.126
     - 0.146
     - 2.03
     - 3e-7, stops
   * - ff_hot
     - 8.206
     - 0.168
     - 0.722
     - 2.11
     - 0.325
   * - sf_cold
     - 10.206
     - 0.122
     - 0.092
     - 1.99
     - 3e-7, stops
   * - fs_cold
     - 9.445
     - 0.137
     - 0.372
     - 2.18
     - 0.239
   * - fs_hot
     - 7.792
     - 0.179
     - 0.779
     - 2.21
     - 0.438
   * - ff_hot_low
     - 8.770
     - 0.143
     - 0.519
     - 1.93
     - 0.052
   * - ss_cold_high
     - 9.667
     - 0.138
     - 0.345
     - 2.14
     - 1e-5, stops

At the fixed tail current f spreads 1.31x over the corners. At +d the swing
grows 2.26 to 6.62 times, so the band is set at -d, and the row
delay_cell_band (0.4 or more) misses at 7 of 8 corners. With every tail at
0.886, 1 and 1.114 times the sized current, the middle point of f lies 0.59%
(fs_cold) to 0.78% (fs_hot) of the span above the line through the end
points, and above it at every corner.

The same bench records the other vbp loads that were tried (reports/ring.md,
section Load study). A 1/1 load keeps the most swing at -d, 0.293 at its worst
corner (sf_cold), but its vbp at sf_cold lies only 3.9 mV above the preset's
floor. Loads of 3/1.5, 4/2 and 8/4 stop at -d, have less gain (least 1.86, 1.76
and 1.52) and leave less room above the floor (37, 34 and 26 mV, against 45 mV
for 2/1). No load of the study meets the band row.

signoff runs the ring deck on the extracted cell as the own rows
delay_cell_ring, delay_cell_gain and delay_cell_band. The first whole signoff
run of the weak-diode cell (``signoff run signoff/vco_pair.toml`` of
2026-12-21) gives 6.720 MHz (fs_hot) to 9.170 MHz and a stage gain at balance
of 1.930 (ff_hot_low) to 2.211, and drc, lvs (10 devices and 9 ports) and pex
pass with a cell area of 220.14 um2. The band figures above are the
schematic's.

Caveats
-------

- The ring reaches 0.122 to 0.179 V of single-ended swing against the 0.27 to
  0.33 V target, because it settles like an RC stage. The buffer must work with
  the swing the ring reaches. The first buffer did not at the cold corners, and
  with the folded comparator that replaced it every point that stops in the
  osc runs is one where the ring itself decays (Output buffer, section
  Results).
- A replica loop whose vbp lies 36 mV low stops the ring at ss_cold, sf_cold
  and ss_cold_high. delay_cell_band stands as a stretch row while it misses,
  with its figures in the pending row alsize:command:size.
- With its real bias under mismatch (osc bench with the folded buffer, signoff
  sim of 2026-12-21, schematic, 20 samples at sf_cold, ss_cold and tt) only the
  ring of sample 15 decays, at 0.9 V, and that sample alone keeps vco_running
  from passing at sf_cold. The row stands as a stretch row while it misses,
  with its figures in the pending row alsize:command:size.
- The tail step study (``make tail-step``) drives vbn_prop through 20 kohm with
  five cells on the line. The tail half settles to 1% of a 0.1 uA step in
  18.3 ns at tt with the cell's first sizes (6/1 input pair, 4/2 tail halves),
  well within the 125 ns reference period of the next release.
