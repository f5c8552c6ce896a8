Replica bias
============

vco_replica_bias sets vbp, the gate line of the vbp load devices of every delay
cell in a VCO, so that a fully switched stage's low level sits at 0.7 VDD
(s = 0.3). A replica half-cell, built from the delay cell's own devices and
carrying the tail current of one cell from vbn_int and vbn_prop, is compared
with 0.7 VDD by the same two-stage amplifier as vco_control's. The cell also
holds the VCO's divider (vref = 0.8 VDD for both converters, and the 0.7 VDD
target) and the resistor-fed bias branch (vbias) of all three amplifiers.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - meaning
   * - vbp
     - output
     - gate line of the vbp load devices of the four delay cells
   * - vbn_int, vbn_prop
     - input
     - tail lines from the two converters
   * - vref
     - output
     - 0.8 VDD for the converters
   * - vbias
     - output
     - gate line of the bias branch, for the converters' amplifiers and sinks
   * - vdd, vss
     - supply
     - supply of the VCO and the one ground

Devices
-------

W is the whole width of a device over its fingers. alsize size copies the
replica half-cell, xpre and the sinks xf1, xf2 from the sized delay cell and
takes the rest from spec/pair.tcl. The table gives the sizes of the committed
spec (``alsize size spec/pair.tcl`` of 2026-12-20).

.. list-table::
   :header-rows: 1

   * - device
     - W/L (um)
     - fingers
     - role
   * - xd1 to xd10
     - 0.35/50 each
     - 1
     - res_xhigh_po divider, vref after two segments from vdd, vlow after three
   * - xrb
     - 0.35/200
     - 4 segments
     - res_xhigh_po bias resistor into xmb
   * - xmb
     - 4/4
     - 1
     - NMOS diode of the bias branch, gate on vbias
   * - xrd, xrl, xri, xrt1, xrt2
     - 2/1, 4/1, 4.5/1, 3.5/2, 3.5/2
     - 1, 2, 2, 2, 2
     - replica half-cell: the delay cell's diode load, vbp load, input device
       (gate on vdd) and tail halves, low level on rn
   * - xm1, xm2
     - 0.84/5
     - 1
     - input pair, rn on xm1 and vlow on xm2
   * - xm5, xms, xmr, xm3, xm4, xm9, xm10
     - as in vco_control
     - 1
     - tail, current sources and mirror of the folded stage
   * - xm6, xm8, xm7
     - 3/8, 2/1, 2/1
     - 1
     - common-source stage and the PMOS mirror that sources into vbp
   * - xpre
     - 2/1
     - 1
     - preset diode on vbp, one finger of xrl: W is half of xrl's, L is
       xrl's (1/1 for a 2/1 vbp load, 0.5/1 for a 1/1 load)
   * - xf1, xf2
     - 3.5/2
     - 1
     - fixed sinks on vbp, on vbn_int and vbn_prop, the tail half's W and L
   * - xc
     - 8/12
     - 1
     - outer Miller capacitor, gate on o1, well on rn
   * - xcn
     - 6/6
     - 1
     - nested Miller capacitor, gate on vbp, well on rn

Design
------

The preset diode xpre is one finger of the vbp device, so at equal current
density it sets vbp where the vbp device would carry the tail current. The
fixed sinks draw twice the tail current scaled to that finger. With the
amplifier's output stage off, xpre carries all of it and vbp sits at its floor,
which at the cold corners lies 40 to 50 mV below the loop's value. The loop can
only raise vbp above the floor, so the gap must outlast the mismatch of xpre
against xrl and of the sinks against the tails. At the floor a ring has too
little swing to oscillate, so it starts once the amplifier has trimmed vbp up.
The output stage sources part of the sinks' current back into vbp. At the hot corners, where
the diode load of the cell carries most of the tail current, the loop needs vbp
within about 0.25 V of VDD (``make bias-dc``), and the output stage then
sources most of it.

The replica half-cell carries no load capacitor. Its stage gain from vbp to rn
spreads from about 35 at ss_cold_high to 0.7 at fs_hot (Design review, row
C4), and the amplifier is
compensated as the converter's is, with an outer Miller capacitor from rn to
o1 and a nested one from rn to vbp, which is the diode node here. The input
pair is wider than the converter's (W/L = 1/6) because its inputs sit at
0.7 VDD, 0.63 V at 0.9 V, and the tail needs the room below them.

The divider is ten equal res_xhigh_po segments of 369 kohm, 3.7 Mohm in all,
so it draws about 0.27 uA at 1.0 V (segment value from ``make res-tc``). Only its ratio matters, so ngspice's
missing temperature coefficient cancels. The bias branch is 200 um of
res_xhigh_po into a 4/4 NMOS diode. It has no zero-current state, which gives
all three amplifiers of a VCO their start-up path.

Results
-------

The figures below come from the bias benches on the schematic, with the bias
blocks of one VCO and the loads of four delay cells, and with each
res_xhigh_po lengthened by its card's coefficient.

- ``make bias-dc`` (reports/bias_dc.md): the replica's low level lies within
  2.94 mV of 0.7 VDD at sf_cold, ss_cold, fs_cold and fs_hot with V_int at
  0.45, 0.5 and 0.55 V, against a bound of 5 mV. vbp reaches 0.136 V at
  sf_cold with V_int at 0.45 V, above its floor of 0.094 V. With VDD at 0.9
  and at 1.1 V at every corner, the input pair keeps 0.159 V or more between
  its drains and its common source.
- ``make loop`` (reports/loop.md): the phase margin is 52.3 degrees or more
  with the loop opened at xm6's gate, and 74.1 degrees or more with it opened
  at xm1's gate, over the eight corners.
- ``make amp`` (reports/amp.md): the gain from xm1's gate to vbp is 31.2 dB
  at tt, falling through 1 at 34 kHz, because vbp is a diode node and the
  outer Miller capacitor loads o1. alsize size predicts 32.8 dB from the
  tables (reports/proof.md). The tables give every gds at VDS = VDD / 2,
  while the input pair has 0.25 V of drain room at tt (``make bias-dc``), so
  the model sees less conductance on o1 than the circuit has.

signoff holds the low level within 5 mV of 0.7 VDD on the extracted cells at
sf_cold, ss_cold, fs_cold and fs_hot (row replica_level_error of
signoff/vco_pair.toml, bench benches/bias_op.spice).

Layout
------

layout/vco_replica_bias.tcl draws the cell with the kit's device generators and the shared
procs of layout/lib/draw.tcl, 31.17 by 55.66 um. The divider and the bias resistor stand side by side in a column of 50 um
segments at the left, which sets the cell's height. To their right, from the
vss rail up, are the devices on vbias (xm5, xms, xmb), the input pair xm1, xm2,
the mirror xm9, xm10 with xm6, the replica's tails in the delay cell's
A B B A order between the vbn_int and vbn_prop bars with xf1 and xf2 on the
same bars, xri, the two Miller capacitors in their own n-well on rn, and two
pfet rows in one n-well on vdd (xrd, xrl, xpre, xm7, xm8, then xm3, xm4, xmr).

The lower pfet row holds devices of different finger widths on one centre
line: with the delay cell's new loads, xrd is 0.42/4, xrl's fingers are 1 or
0.5 um and xpre one of them, and xm7 and xm8 are 2/1. Its vdd and drain buses
lie 0.52 um above and below the centre. xm7 and xm8 land their via1 on the
buses; the narrower devices take via1 in the middle of each strip, with metal2
to the buses, which pass over their gate pads (transistor in
layout/lib/draw.tcl, with a bus offset of 0.51 um or more). Only gate bars that
are joined need equal finger widths: xpre with xrl (vbp), xm8 with xm7 (pd),
and the upper row. At 4.58 um, xrd moves xm7 to the right of the pd column, so
pd reaches xm7's bottom bar on metal2 at the bar's height. The script stops
with an error on a preset whose finger differs from xrl's, and on a lower pfet
narrower than the kit's least 0.42 um.

signoff's drc, lvs and pex pass for the cell. The run of
``signoff run signoff/vco_pair.toml`` on 2026-12-20 gave an area of 1735.1 um2,
with the first sizes and again with the sized cells, and 159.0 fF of extracted
wiring with the first sizes. With the new sizes written by hand (xrd 0.42/4,
xrl 2/1 or 1/1 with two fingers, xpre 1/1 or 0.5/1, the rest as sized on
2026-12-20), ``signoff run signoff/vco_pair.toml --only drc,lvs,pex -v`` on
2026-12-21 passed drc, lvs (34 devices and 7 ports match) and pex with either
load, at 1735.1 um2: the resistor column sets the height and the mirror xm9, xm10
the width. Its wiring was 161.6 fF with the 2/1 load and 161.3 fF with the
1/1 load.

Caveats
-------

- The amplifier's common source sits at 0.113 V at fs_cold and 0.122 V at
  ss_cold (``make bias-dc``), so its tail xm5 works with about 6 UT of drain
  voltage there.
- How fast vbp comes up after power-up, with the converters starting at the
  same time, is the start bench's to show (step 4 of the plan).
