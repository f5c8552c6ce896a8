Control converter
=================

vco_control turns one control voltage into the gate line of one half of every
tail in a VCO. An amplifier holds node X at vref (0.8 VDD from the VCO's
divider), a PMOS pass device feeds X, and a res_high_po resistor runs from X to
the control input, so the pass device carries I = (vref - vin) / R. A second
PMOS on the pass gate copies half of I into an NMOS diode of the tail half's own
geometry, whose gate is vbn. A VCO has two converters, one on V_int and one on
V_prop, and both get vref and vbias from vco_replica_bias.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - meaning
   * - vin
     - input
     - control voltage (V_int or V_prop), which sinks the converter's current
   * - vref
     - input
     - 0.8 VDD from the divider in vco_replica_bias
   * - vbias
     - input
     - gate line of the resistor-fed bias branch in vco_replica_bias
   * - vbn
     - output
     - gate line of the tail halves (vbn_int or vbn_prop)
   * - vdd, vss
     - supply
     - supply of the VCO and the one ground

Devices
-------

W is the whole width of a device over its fingers. All devices are
nfet_01v8_lvt and pfet_01v8_lvt except xr. alsize size sets xr, xmp, xmc, xpd
and xmn from spec/pair.tcl and the tables, and takes the rest from the spec,
where the loop bench holds them. The table gives the sizes of the committed
spec (``alsize size spec/pair.tcl`` of 2026-12-20).

.. list-table::
   :header-rows: 1

   * - device
     - W/L (um)
     - fingers
     - role
   * - xr
     - 0.35/271.95
     - 7 segments
     - res_high_po from X to vin, 271.5 kohm at tt
   * - xmp
     - 6/2
     - 2
     - pass device into X, gm/ID of 12 at its current
   * - xmc
     - 3/2
     - 1
     - copy, half of the pass device
   * - xmn
     - 3.5/2
     - 2
     - NMOS diode on vbn, the tail half's geometry
   * - xpd
     - 0.75/2
     - 1
     - diode on the pass gate, an eighth of the pass device
   * - xfs
     - 6/4
     - 1
     - fixed sink on the pass gate, from vbias
   * - xm1, xm2
     - 0.42/10
     - 1
     - input pair, X on xm1 and vref on xm2
   * - xm5
     - 1/4
     - 1
     - tail of the pair, from vbias
   * - xm3, xm4
     - 1/2
     - 1
     - PMOS current sources of the folded stage
   * - xms, xmr
     - 1/4, 1/2
     - 1
     - reference of the current sources, from vbias
   * - xm9, xm10
     - 0.42/8
     - 1
     - NMOS mirror of the folded stage, output o1 on xm10
   * - xm6
     - 2/8
     - 1
     - common-source stage, gate on o1
   * - xm8, xm7
     - 2/1
     - 1
     - PMOS mirror that sources xm6's current into the pass gate
   * - xc
     - 8/8
     - 1
     - outer Miller capacitor, gate on o1, well on X
   * - xcn
     - 6/6
     - 1
     - nested Miller capacitor, gate on the pass gate, well on X

Design
------

At tt with vin at 0.5 V the pass device carries 0.3 V / 271.5 kohm = 1.10 uA.
The copy works at a VSD of VDD - vbn against the pass device's 0.2 VDD, so it
carries more than half the pass current. alsize size takes both currents on the
line through the tables' points at 0.2 VDD and VDD / 2 (a copy of 0.539 times
the pass current) and sizes the resistor so that each tail half mirrors the
sized 0.595 uA. ``make bias-dc`` finds 0.607 uA, a copy of 0.549 times. The
control input sinks the 1.10 uA.

The pass gate is a diode node. xfs draws more current out of it than xpd
needs at any corner, and the amplifier's output stage (xm6 into the mirror
xm8, xm7) sources the excess back, so the pass device carries eight times what
is left in xpd. The pass gate therefore cannot rail, and with the output stage
off it sits at its floor, one diode voltage of xpd at xfs's current below VDD.
At sf_cold with V_int at 0.5 V it sits at 0.120 V, and the floor lies at
0.043 V (``make bias-dc``).

The amplifier's first stage is folded. The pair's drains take the current
sources xm3 and xm4 and feed the NMOS mirror xm9, xm10, so o1 sits at an NMOS
gate voltage at every corner, the level that xm6 needs, and a PMOS mirror load
with its diode near abs(Vtp) = 0.72 V below VDD at sf_cold is avoided. The pair is long and
narrow (W/L = 1/24) so that its common source stays low enough for the tail at
the cold corners while o1 stays 0.1 V or more above it at fs_hot and ff_hot,
where the inputs sit at 0.88 V (drain room in ``make bias-dc``). xm6 is about five times xm9, so o1 lies near
the mirror's diode voltage at the output stage's usual current and the pair
sees little offset from unequal drain voltages.

The loop holds three gain stages. The outer Miller capacitor xc from X to o1
sets the unity-gain frequency near gm1 / Cc. The loop through o1, the mirror,
the pass gate and X has three poles of its own, and the nested
capacitor xcn from X to the pass gate makes the pass gate dominant within it.
Both are PMOS devices in one n-well on X, whose gate sits at the lower node.

The amplifiers are biased from vbias, a res_xhigh_po branch into an NMOS diode
in vco_replica_bias. That branch carries current from the moment VDD rises, so
the amplifier has no zero-current state, and with the pass gate a diode node
the converter's loop starts from any state: X starts at vin, below vref, and
the amplifier turns the pass device on.

Results
-------

The figures below come from the bias benches on the schematic, with the bias
blocks of one VCO and the loads of four delay cells, and with each
res_xhigh_po lengthened by its card's coefficient.

- ``make bias-dc`` (reports/bias_dc.md): X lies within 1.7 mV of 0.8 VDD at
  sf_cold, ss_cold, fs_cold and fs_hot with V_int at 0.45, 0.5 and 0.55 V,
  against a bound of 2 mV. With VDD at 0.9 and at 1.1 V at every corner, the
  input pair keeps 0.131 V or more between its drains and its common source.
  The tail current of a half is linear in V_int within 0.3% of its span at
  every locked corner.
- ``make loop`` (reports/loop.md): the phase margin is 62.2 degrees or more
  with the loop opened at xm6's gate, which every loop of the cell passes
  through, and 73.6 degrees or more with it opened at xm1's gate, over the
  eight corners.
- ``make step`` (reports/step.md): after a 50 mV step of V_prop, vbn_prop
  settles to 1% of its change in 493 ns at tt and 1063 ns at ss_cold.

signoff holds X within 2 mV of 0.8 VDD on the extracted cells at sf_cold,
ss_cold, fs_cold and fs_hot (row converter_x_error of signoff/vco_pair.toml,
bench benches/bias_op.spice).

Layout
------

layout/vco_control.tcl draws the cell with the kit's device generators and the shared
procs of layout/lib/draw.tcl, 32.56 by 44.51 um with the sizes of the committed
spec. Every size comes from build/sizes.tcl. The pfets sit in one n-well on vdd under the vdd rail, with xm3 and xm4 side
by side in the same orientation, then xmr, xm8, xm7, and xpd, xmc and xmp
together. Below them a row holds the devices on vbias (xms, xm5, xfs) and xmn,
then xm6 and the two Miller capacitors in their own n-well on x, then the input
pair xm2, xm1 and the mirror xm10, xm9 on the vss rail. The resistor is a
column of seven equal segments at the right (38.85 um each), with x at its
bottom end and vin at its top. The resistor sets the height, and the pfet row
the width.

signoff's drc, lvs and pex pass for the cell. The run of
``signoff run signoff/vco_pair.toml`` on 2026-12-20 with the sized cells gave
an area of 1452.1 um2. With the first sizes (resistor of 210 um) it was
1163.4 um2 with 125.4 fF of extracted wiring.

Caveats
-------

- The converter settles over 4 to 9 reference periods of the next release
  (125 ns), so its proportional path must switch vbn_prop between prepared
  levels rather than drive V_prop through this converter.
- The input pair and the mirrors are small (4.2 um2 for xm1), sized for
  headroom and speed. Their offset adds to X. alsize size puts the
  input-referred offset at 19.5 mV one sigma, most of it from the PMOS
  sources xm3 and xm4, which is too much for the psr_mc row (doc/architecture.md,
  section Sizing).
- ngspice gives res_xhigh_po no temperature coefficient, and vbias is set by
  one. In silicon the amplifier's currents fall by about 15% at -40 C and rise
  by about 16% at 85 C against a signoff run, as the card's body coefficient
  (tc1 = -2.47e-3, tc2 = 2.7e-6 per K) gives.
