Delay cell layout
=================

The delay cell is drawn by a Magic script, ``layout/vco_delay_cell.tcl``, which
``bin/alsize layout -cell vco_delay_cell`` runs. Every transistor comes from the
kit's MOS generator with ``guard 0``. We add the taps, the routing and the port
labels, and write ``build/layout/vco_delay_cell.gds``. The sizes come from
build/sizes.tcl, which alsize size writes together with the netlist, so the
layout and the schematic share them.

Floor plan
----------

The cell is a stack of six rows between a vss rail at the bottom and a vdd rail
at the top. The rows are centred on the cell's vertical axis, so the two halves
of the differential circuit mirror each other.

.. list-table:: Rows, bottom up
   :header-rows: 1

   * - row
     - devices and finger order
     - diffusion strips, left to right
   * - load capacitors
     - xc1 on the left, xc2 on the right, one finger each
     - all on vss
   * - tails
     - one diffusion, gates xt1 xt2 xt2 xt1
     - vss, tail, vss, tail, vss
   * - input pair
     - one diffusion, gates xm1 xm2 xm2 xm1
     - outn, tail, outp, tail, outn
   * - vbp loads
     - one diffusion, gates xb1 xb2 xb2 xb1
     - outn, vdd, outp, vdd, outn
   * - diode loads
     - xd1 on the left, xd2 on the right, one finger each, 0.3 um apart
     - xd1: outn, vdd; xd2: vdd, outp

The input pair, the tails and the vbp loads are common-centroid (A B B A). The
diode loads and the capacitors are single fingers, placed at equal distances on
either side of the axis. The diodes have their own row because a 0.42/4 diode
is 4.58 um long: beside the vbp loads, as in the first floor plan, the two of
them would have made the cell about 17.7 um wide instead of 11.66 um. Each
diode joins its lower gate pad to its outer drain strip on metal1.

The loads' fingers are too narrow for metal2 buses across their strips
(0.42 um for the diodes, 1 or 0.5 um for the vbp loads). Each of their contact
strips instead takes one via1 in its middle, which clears the gate pads at any
finger the kit draws, and metal2 runs from there:

- every vdd strip, of the vbp loads and of both diodes, straight up to the vdd
  rail;
- the outn strips of the vbp loads down 0.52 um to a metal2 bus across them,
  which meets the outn trunk;
- the outp strip of the vbp loads, the middle one, across on metal2 to the
  outp trunk, 0.45 um to its right;
- the drain of each diode down past the vbp loads, outside their diffusion, to
  a bus 1.04 um below the loads' centre, which runs inward to its own output
  trunk.

Taps and wells:

- A p+ tap row runs under the vss rail and an n+ tap row under the vdd rail, each
  0.3 um short of the cell's side edges.
- One n-well spans the full width, from below the vbp loads to the top edge, and
  holds both pfet rows and the n+ tap row.
- vss is the only net that taps the substrate.

Metal use:

- metal1 carries the rails (0.6 um high) and the gate bars (0.3 um high). The
  vbn_int, vbn_prop and vbp bars run across the full width; the vbp bar lies
  between the vbp loads and the diodes. The inp and inn bars cover the input
  pair only.
- metal2 carries horizontal buses over the tails, the input pair and the
  capacitors, joined to the diffusion strips by via1, the loads' wiring above,
  and the stubs that take the tails' vss bus to the rail near both side edges.
- metal3 carries the output trunks, outn at x = -0.45 um and outp at x = +0.45 um
  from the axis, from the vbp loads down to the capacitor gates, and two tail
  trunks between the tail row and the input pair.

The rails and the three bias bars reach both side edges, so that four cells
abutted in a row are meant to join vdd, vss, vbp, vbn_int and vbn_prop. No
abutment run has been made yet.

Ports
-----

Every port is a labelled port in the top cell, numbered in the schematic's order.

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - shape
   * - inp, inn
     - metal1
     - gate bars below and above the input pair
   * - outp, outn
     - metal3
     - output trunks
   * - vbp
     - metal1
     - full-width bar above the vbp loads, below the diodes
   * - vbn_int, vbn_prop
     - metal1
     - full-width bars below and above the tails
   * - vdd, vss
     - metal1
     - rails at the top and bottom edges

Size limits of the script
-------------------------

The script stops with an error, before drawing, when the sizes do not fit the
floor plan (tests/layout.test has a case for each):

- xm1 and xm2, xb1 and xb2, and xt1 and xt2 must have equal w, l and nf, with nf
  even.
- xd1 and xd2 must have nf = 1, and xb1 and xb2 nf = 2, so that outp is the
  middle strip of the vbp loads.
- Fingers must be at least 0.94 um wide in the tail row and 1.44 um in the
  input pair, so that the via1 landings of the outer buses clear the gate pads.
- The loads' fingers must be at least 0.42 um wide, the kit's least pfet.
- The vbp loads need l of at least 0.64 um, so that the outp landing on their
  middle strip clears the via1 of the vdd strips beside it.

The diodes may have any length and xd1 and xd2 any width: their row is as high
as the wider one, and they stand far enough from the axis that their drains
come down clear of the outn bus of the vbp loads. The kit's generator centres
each diffusion on its origin, so a finger whose width is an odd multiple of
5 nm is drawn 5 nm off (0.425 um came out 0.43 um); finger widths on the
0.25 um grid, and 0.42 um, are drawn as given.

Cell size and sign-off
----------------------

alsize size now gives diodes of 0.5/4, vbp loads of 2/1 in two fingers, an
input pair of 5/1 and tail halves of 4/2 in two fingers each, and capacitors of
4/3. The first whole ``signoff run signoff/vco_pair.toml`` with these sizes, on
2026-12-21, passed drc, lvs (10 devices and 9 ports) and pex and measured
220.14 um2. Before the sizer gave them, the floor plan was drawn with sizes put
into the build's sizes and netlists for the purpose: diodes 0.42/4, vbp loads
2/1 or 1/1 with two fingers each, input pair 4.5/1 and tail halves 3.5/2.
``bin/alsize layout -cell vco_delay_cell`` then gave a bounding box of -5.83 to
5.83 um by 0 to 18.295 um with the 2/1 vbp loads, and 0 to 17.795 um with the
1/1 loads, so the cell is 11.66 um wide. The diodes set the width, 10 nm more
than the tails alone would, and neither row depends on the widths that the tail
current may give the pair (4 to 6 um) and the tails (3 to 5 um). The height
grows by half of any increase of their W, which two fingers share: 17.795 um
with 4/1 and 3/2, 19.795 um with 6/1 and 5/2, with the 2/1 loads. Both loads
and those corners of the widths passed drc and lvs.

With those study sizes, ``signoff run signoff/vco_pair.toml --only drc,lvs,pex -v``
on 2026-12-21 gave, for each load:

.. list-table::
   :header-rows: 1

   * - check
     - item
     - vbp loads 2/1, nf 2
     - vbp loads 1/1, nf 2
   * - drc
     - vco_delay_cell
     - pass, no violation
     - pass, no violation
   * - lvs
     - vco_delay_cell
     - pass, 10 devices and 9 ports match
     - pass, 10 devices and 9 ports match
   * - lvs
     - vco_delay_cell/port_order
     - pass, as the configuration's ports
     - pass, as the configuration's ports
   * - pex
     - vco_delay_cell
     - pass, 40.93 fF and 0 resistors of wiring
     - pass, 39.64 fF and 0 resistors of wiring
   * - figure
     - vco_delay_cell.area_um2
     - 213.38
     - 207.55

The cell was 209.14 um2 with the sizes of 2026-12-20 (2/1 diodes beside 4/1
vbp loads in one row) and 220.85 um2 with its first sizes.

The four layout faults were planted with a configuration that lists only them
(``signoff run --only faults -v`` on a copy of signoff/vco_pair.toml without
tail_width_x4 and corner_minmax_swap), on 2026-12-21 with each load:

.. list-table::
   :header-rows: 1

   * - fault
     - result, with either load
   * - ports_swapped
     - pass, caught by lvs:vco_delay_cell (vbp lacks the 2 pfet gates of xb1
       and xb2 and has an nfet gate)
   * - cut_spacing
     - pass, caught by drc:vco_delay_cell/ct.2 (KLayout, mcon spacing)
   * - load_width_past_tolerance
     - pass, caught by lvs:vco_delay_cell (W = 0.43 against 0.42)
   * - control_output_short
     - pass, caught by lvs:vco_delay_cell (outp and vbn_int shorted)

load_width_past_tolerance asks for xd1 1.5% wider. The script rounds 0.4263 um
to 0.425 um on the 5 nm grid, and the generator, which centres the diffusion on
its origin, draws 0.43 um, 2.4% past the schematic's 0.42 um. The fault stays
on the diode, whose size is the same with either load that alsize size may
pick.
