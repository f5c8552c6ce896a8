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
the tables (doc/architecture.md, section Sizing), and the table gives the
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
every corner, as it did at the cold ones with the first cell (doc/architecture.md,
section Load sizing across the PMOS threshold spread). The rules of the input
pair and the tails come from the first sizing at 1.4 uA, before alsize size,
whose table look-ups ``make delay-cell-sizes`` prints. The points on the loads
below describe the first cell (2/1 diode, 4/1 vbp device) and are kept for the
reasons of the load rules:

- The input pair works in weak inversion. A 6/1 device at 0.7 uA had
  VGS = 0.446 V and gm/ID = 23.2 /V at tt, so a differential input of about
  0.1 V switches the pair fully. L = 1 um keeps its offset low without a large
  gate, and its gate (20 fF with the overlaps in the sized ring) loads the
  previous stage.
- The tail halves at L = 2 um have a high output resistance and match the
  converter's NMOS diode, which has their geometry. A 4/2 half at 0.7 uA needed
  VGS = 0.472 V at tt and 0.542 V at ss, -40 C, 0.9 V, with VDSAT of 63 and
  50 mV, and the tail node sits near 0.35 V at the cold corners.
- The diode keeps its own swing above the target at fs, 85 C, 1.1 V, where
  abs(Vtp) is lowest. A 2/1 diode needed VSG = 0.348 V at 1.4 uA there, above
  0.33 V.
- At the cold corners abs(Vtp) is near 0.72 V and the diode carries no current
  over the swing, so the vbp device alone sets the stage gain at the balanced
  point. reports/load_width.md compares 4/1 with the 16/1 and 20/1 devices that
  the plan first asked for: the wide devices gave a gain at balance of 1.38 to
  1.52 at tt and the cold corners, below or barely above sqrt(2), while 4/1
  gave 1.84 or more. The narrowest vbp device leaves the replica amplifier the
  least room above its floor, which is why the rule is the floor's margin.
- The NMOS capacitor of 4/3 with its gate on the output is inverted over the
  whole output range. The capacitance deck finds 90.0 fF for it in the ring,
  most of the 120 fF of a node, so C changes little with bias and corner.

Results
-------

The schematic ring bench (``make ring``, reports/ring.md) runs four sized cells
with one crossing at the sized 1.19 uA tail current, vbp from an ideal replica
loop, at the eight locked corners. It gives 5.04 to 10.20 MHz, 9.19 MHz at tt,
and a stage gain at balance of 1.78 to 5.92. The capacitance deck finds
120.1 fF on one output at tt by AC injection and 119.0 fF as the sum of the
device capacitances, so eta = 0.450 with that C.

signoff runs the same deck on the extracted cell as two rows of the project's
own in signoff/vco_pair.toml. The run of
``signoff run signoff/vco_pair.toml --only spec -v`` on 2026-12-20 with the
sized cells gave:

.. list-table::
   :header-rows: 1

   * - corner
     - f (MHz), extracted
     - stage gain at balance, extracted
   * - tt
     - 8.10
     - 1.81
   * - ss_cold
     - 8.66
     - 1.78
   * - ff_hot
     - 4.51
     - 5.94
   * - sf_cold
     - 9.23
     - 1.78
   * - fs_cold
     - 8.18
     - 1.91
   * - fs_hot
     - 6.27
     - 2.01
   * - ff_hot_low
     - 5.82
     - 2.53
   * - ss_cold_high
     - 8.44
     - 1.89

alsize size predicted 8.00 MHz at tt for the extracted ring, 1.3% below the
8.10 MHz that signoff finds. At a fixed tail current the ring spans a ratio of
2.05 over the corners, and ff_hot lies 13% above the row's 4 MHz. The
converter's current adds its own spread, which the freq bench of the pair
will judge.

Caveats
-------

- At tt and the cold corners the ring reaches only 0.10 to 0.12 V of
  single-ended swing against the 0.27 to 0.33 V target, because it settles like
  an RC stage. The buffer must be sized for the swing the ring reaches.
- The stage gain at balance is 1.78 at sf, -40 C, 0.9 V, 1.26 times sqrt(2).
  Mismatch has not been simulated yet.
- The tail step study (``make tail-step``) drives vbn_prop through 20 kohm with
  five cells on the line. The tail half settles to 1% of a 0.1 uA step in
  18.3 ns at tt with the cell's first sizes (6/1 input pair, 4/2 tail halves),
  well within the 125 ns reference period of the next release.
