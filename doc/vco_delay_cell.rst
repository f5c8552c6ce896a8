Delay cell
==========

vco_delay_cell is one stage of the four-stage differential rings. An NMOS input
pair steers the tail current between two outputs, each loaded by a
diode-connected PMOS, a PMOS biased from vbp and an NMOS load capacitor. The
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
device over its fingers.

.. list-table::
   :header-rows: 1

   * - device
     - type
     - W/L (um)
     - fingers
     - role
   * - xm1, xm2
     - nfet_01v8_lvt
     - 6/1
     - 2
     - input pair
   * - xd1, xd2
     - pfet_01v8_lvt
     - 2/1
     - 1
     - diode loads
   * - xb1, xb2
     - pfet_01v8_lvt
     - 4/1
     - 2
     - vbp loads
   * - xt1, xt2
     - nfet_01v8_lvt
     - 4/2
     - 2
     - tail halves on vbn_int and vbn_prop
   * - xc1, xc2
     - nfet_01v8_lvt
     - 4/3
     - 1
     - load capacitors, gate on the output, source, drain and body on vss

Operating point
---------------

The plan's operating point is a tail current near 1.4 uA per cell at tt (0.7 uA
a half), a target swing of 0.3 VDD and about 100 fF on each output. The table
look-ups below are printed by ``make delay-cell-sizes``, which runs
``alsize char`` for tt at 1.0 V and 27 C, ss at 0.9 V and -40 C, fs at 1.1 V and
85 C and sf at 0.9 V and -40 C, and then ``benches/delay_cell_sizes.tcl``.

Input pair
~~~~~~~~~~

At the balanced point each side carries 0.7 uA, 0.117 uA/um in a 6/1 device.
The tt table gives VGS = 0.446 V and gm/ID = 23.2 /V there (21.7 /V at the full
1.4 uA), so the pair works in weak inversion. A differential input of about
0.1 V then switches it fully. L = 1 um keeps the offset of the pair low without
a large gate, and its gate capacitance (about 28 fF from cgg and the overlaps)
is part of the previous stage's load.

Tail halves
~~~~~~~~~~~

A 4/2 half at 0.7 uA needs VGS = 0.472 V at tt and 0.542 V at ss, -40 C, 0.9 V,
with VDSAT of 63 mV and 50 mV. The tail node follows the higher input less
about 0.55 V, which leaves it near 0.35 V at the cold corners, several times
VDSAT. L = 2 um gives the halves a high output resistance and keeps them
matched to the converter's NMOS diode.

Loads
~~~~~

The diode load must keep its own swing above the target at fs, 85 C, 1.1 V,
where abs(Vtp) is lowest. A 2/1 diode needs VSG = 0.348 V at 1.4 uA and
0.417 V at 2.4 uA (1.7 times the tt current, the budget's hot corner) there,
above the target of 0.33 V.

The vbp device is 4/1. At the cold corners abs(Vtp) is near 0.72 V and the
diode carries no current over the swing (VSG = 0.838 V at 1.4 uA at sf, -40 C,
0.9 V), so the vbp device alone sets the stage gain at the balanced point.
reports/load_width.md compares 4/1 with the 16/1 and 20/1 devices that the plan
first asked for. The wide devices give a gain at balance of 1.38 to 1.52 at tt
and the cold corners, at or below the sqrt(2) that a four-stage ring needs,
while 4/1 gives 1.84 or more. The table places vbp at 0.113 V at sf, -40 C,
0.9 V for a 4/1 device carrying 1.4 uA, against 0.207 V for 20/1. The replica
amplifier must therefore reach 0.11 V.

Load capacitors
~~~~~~~~~~~~~~~

The signal devices alone put 36 fF on an output at tt, about a third of 100 fF,
and most of that changes with bias and corner (the device sum of the capacitance
deck in reports/ring.md: 26.6 fF from the next stage's gate, 9.6 fF from the
drains and the diode). An NMOS capacitor of 4/3 with its gate on the output is
inverted over the whole output range (0.63 to 1.1 V). The tables estimate
72 fF for it at tt (cgg interpolated between the L = 2 and L = 4 rows at
0.94 V, plus the overlaps), while the capacitance deck finds 90.0 fF in the
circuit, so the interpolation between L rows reads low here. The ring bench
measures 127.7 fF on one output at tt by AC injection and 126.2 fF as the sum
of the device capacitances.

Results
-------

The schematic ring bench (``make ring``, reports/ring.md) runs four cells with
one crossing at a fixed 1.4 uA tail current, vbp from an ideal replica loop, at
the eight locked corners. It gives 5.69 to 11.09 MHz, 10.00 MHz at tt, and a
stage gain at balance of 1.84 to 5.38. The fit of td = eta C Vsw / I at tt gives
eta = 0.457 with C = 127.7 fF.

signoff runs the same deck on the extracted cell as two rows of the project's
own in signoff/vco_pair.toml. The run of
``signoff run signoff/vco_pair.toml --only spec -v`` on 2026-12-20 gave:

.. list-table::
   :header-rows: 1

   * - corner
     - f (MHz), extracted
     - stage gain at balance, extracted
   * - tt
     - 8.84
     - 1.87
   * - ss_cold
     - 9.46
     - 1.85
   * - ff_hot
     - 5.10
     - 5.29
   * - sf_cold
     - 10.02
     - 1.84
   * - fs_cold
     - 8.97
     - 1.98
   * - fs_hot
     - 5.43
     - 2.68
   * - ff_hot_low
     - 6.68
     - 2.41
   * - ss_cold_high
     - 9.26
     - 1.95

The extracted wiring adds 40.6 fF to the cell, which lowers the tt frequency
from 10.00 to 8.84 MHz. The plan's 8 MHz at tt is set by the converter's
current and by alsize size, which will revisit the load capacitors once the
ring's wiring is known.

Caveats
-------

- At tt and the cold corners the ring reaches only 0.11 to 0.13 V of
  single-ended swing against the 0.27 to 0.33 V target, because it settles like
  an RC stage. The buffer must be sized for the swing the ring reaches.
- The stage gain at balance is 1.84 at sf, -40 C, 0.9 V, 1.3 times sqrt(2).
  Mismatch has not been simulated yet.
- The tail step study (``make tail-step``) drives vbn_prop through 20 kohm with
  five cells on the line. The tail half settles to 1% of a 0.1 uA step in
  18.3 ns at tt, well within the 125 ns reference period of the next release.
