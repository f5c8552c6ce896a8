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
spec (``alsize size spec/pair.tcl`` of 2026-12-21).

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
     - 0.5/4, 2/1, 5/1, 4/2, 4/2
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
     - 1/1
     - 1
     - preset diode on vbp, one finger of xrl
   * - xf1, xf2
     - 4/2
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
which lies 49 to 58 mV below the loop's value at sf_cold and ss_cold (section Results).
The loop can only raise vbp above the floor, so the gap must outlast the
mismatch of xpre against xrl and of the sinks against the tails. At the floor a
ring has too little swing to oscillate, so it starts once the amplifier has
trimmed vbp up. The output stage sources part of the sinks' current back into
vbp. At the hot corners, where abs(Vtp) is lowest, vbp lies highest.

The replica half-cell carries no load capacitor (Design review, row C4), and
the amplifier is compensated as the converter's is, with an outer Miller
capacitor from rn to o1 and a nested one from rn to vbp, which is the diode
node here. The input pair is wider than the converter's (W/L = 1/6) because its
inputs sit at 0.7 VDD, 0.63 V at 0.9 V, and the tail needs the room below them.

The divider is ten equal res_xhigh_po segments of 369 kohm, 3.7 Mohm in all,
so it draws about 0.27 uA at 1.0 V (segment value from ``make res-tc``). Only its ratio matters, so ngspice's
missing temperature coefficient cancels. The bias branch is 200 um of
res_xhigh_po into a 4/4 NMOS diode. It has no zero-current state, which gives
all three amplifiers of a VCO their start-up path.

Results
-------

The bias benches ran on 2026-12-21 on the schematic of the weak-diode cell,
with the bias blocks of one VCO and the loads of four delay cells, and with
each res_xhigh_po lengthened by its card's coefficient.

``make bias-dc`` (reports/bias_dc.md) holds the replica's low level within
1.703 mV of 0.7 VDD (ss_cold, V_int 0.45 V) at sf_cold, ss_cold, fs_cold and
fs_hot with V_int at 0.45, 0.5 and 0.55 V, against a bound of 5 mV. With VDD
at 0.9 and at 1.1 V at every corner, the input pair keeps 0.160 V or more
between its drains and its common source. vbp and its floor are:

.. list-table::
   :header-rows: 1

   * - corner
     - vbp at V_int 0.45, 0.5, 0.55 V (V)
     - floor at V_int 0.45, 0.5, 0.55 V (V)
   * - sf_cold
     - 0.107, 0.115, 0.124
     - 0.058, 0.066, 0.074
   * - ss_cold
     - 0.169, 0.178, 0.187
     - 0.111, 0.121, 0.131
   * - fs_cold
     - 0.387, 0.396, 0.407
     - 0.316, 0.328, 0.341
   * - fs_hot
     - 0.737, 0.746, 0.756
     - 0.625, 0.636, 0.647

alsize size, from its table model at 0.9 V, -40 C and V_int of 0.45 V, puts
the floor at 0.067 V (ss) and 0.034 V (sf) against a need of 0.126 and
0.074 V.

``make loop`` (reports/loop.md) gives a phase margin of 50.4 degrees or more
with the loop opened at xm6's gate, least at ss_cold_high (52.7 at ss_cold,
54.2 at sf_cold, 51.5 at fs_hot, 52.4 at ff_hot_low), and 73.9 degrees or more
with it opened at xm1's gate, over the eight corners. The proof
(``alsize verify``, reports/proof.md) finds 32.90 dB of gain from xm1's gate
to vbp at tt against the 34.17 dB that alsize size predicts. The tables give
every gds at VDS = VDD / 2, while the input pair works with less drain room,
so the model sees less conductance on o1 than the circuit has.

The vbp_error study (``signoff sim signoff/bias_study.toml vbp_error`` with
benches/vbp_error.spice, 20 samples on the schematic at tt and at sf_cold, run
on 2026-12-21) gives the spread of vbp and of the floor under mismatch:

.. list-table::
   :header-rows: 1

   * - corner, V_int
     - vbp, nominal (mV)
     - floor, nominal (mV)
     - sigma of vbp (mV)
     - sigma of the floor (mV)
   * - tt, 0.45 V
     - 420.7
     - 338.6
     - 8.72
     - 12.7
   * - tt, 0.5 V
     - 437.6
     - 359.3
     - 8.91
     - 13.1
   * - sf_cold, 0.45 V
     - 99.1
     - 52.0
     - 8.15
     - 7.4
   * - sf_cold, 0.5 V
     - 114.8
     - 65.5
     - 8.45
     - 9.8

The replica's level error has a sigma of 15.2 mV at tt and 15.0 mV at
sf_cold, which is the amplifier's offset. The kit's mismatch coefficient of
pfet_01v8_lvt, 10.9 mV um, gives a 2 um2 vbp device 7.7 mV of threshold sigma
on its own, most of the sigma of vbp. Four times the largest, 36 mV, is the
error band that the delay cell's ring is held against.

signoff holds the low level within 5 mV of 0.7 VDD on the extracted cells at
sf_cold, ss_cold, fs_cold and fs_hot (row replica_level_error of
signoff/vco_pair.toml, bench benches/bias_op.spice). The first whole signoff
run of the weak-diode cell (2026-12-21) reads at most 1.739 mV (fs_cold).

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
wiring with the first sizes. With study sizes put into the build before the
sizer gave them (xrd 0.42/4, xrl 2/1 or 1/1 with two fingers, xpre 1/1 or
0.5/1, the rest as sized on 2026-12-20), ``signoff run signoff/vco_pair.toml --only drc,lvs,pex -v`` on
2026-12-21 passed drc, lvs (34 devices and 7 ports match) and pex with either
load, at 1735.1 um2: the resistor column sets the height and the mirror xm9, xm10
the width. Its wiring was 161.6 fF with the 2/1 load and 161.3 fF with the
1/1 load.

Caveats
-------

- The amplifier's common source sits at 0.113 V at fs_cold and 0.123 V at
  ss_cold (``make bias-dc``), so its tail xm5 works with about 6 UT of drain
  voltage there.
- The start bench sees only the buffered outputs, so how fast vbp comes up
  after power-up, with the converters starting at the same time, has not been
  measured on its own.
