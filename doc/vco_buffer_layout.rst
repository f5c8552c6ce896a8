Buffer layout
=============

The differential-to-CMOS buffer is drawn by a Magic script,
``layout/vco_buffer.tcl``, which ``bin/alsize layout -cell vco_buffer`` runs.
Every transistor comes from the kit's MOS generator with ``guard 0``. We add the
taps, the routing and the port labels, and write ``build/layout/vco_buffer.gds``.
The sizes come from the hand-written schematic ``cells/vco_buffer.spice``, which
the script reads with ``spice_sizes`` of ``layout/lib/draw.tcl``. alsize size
copies the same file to ``build/netlist/vco_buffer.spice`` for signoff, so the
layout and the schematic that LVS compares against share one set of sizes.

Floor plan
----------

The cell is a stack of three bands between a vss rail at the bottom and a vdd
rail at the top: the tails, one row of nfets with two metal2 tracks above it,
and a band of two pfet rows. The tails are centred on the cell's vertical axis.
The nfet row and the pfet band are filled from the left edge, and the output
inverter stands at the right edge, xop directly above xon.

.. list-table:: Rows, bottom up
   :header-rows: 1

   * - row
     - devices and finger order
     - diffusion strips, left to right
   * - tails
     - one diffusion, gates xbn xt1 xt2 xt2 xt1 xbn
     - vp, vss, cs, vss, cs, vss, vp
   * - nfets
     - xn2 xn1 in one diffusion, xm1 xm2 in one diffusion, xrc, xon
     - mirror: b, vss, a; pair: a, cs, b; xrc: vss, c; xon: out, vss
   * - tracks
     - no devices
     - metal2 tracks from the bottom: b, then c
   * - lower pfets
     - xl1 xl1 xl2 xl2 in one diffusion, xsc (two fingers)
     - loads: vdd, a, vdd, b, vdd; xsc: vdd, c, vdd
   * - upper pfets
     - xl1 xl1 xl2 xl2 in one diffusion, xbp (two fingers)
     - loads: vdd, a, vdd, b, vdd; xbp: vdd, vp, vdd

xop has one finger 2 um wide and takes the height of both pfet rows at their
right end, with strips out and vdd.

The two pfet rows are placed so that the upper gate pads of the lower row and
the lower gate pads of the upper row fall on one line. The loads, xsc and xbp
all have their gates on vp, so their poly runs through both rows and one metal1
bar over the shared pads joins them. xsc and xbp must therefore have the same
size.

Matching:

- xm1 and xm2 are one finger each on either side of the shared cs strip. Their
  drains rise to the loads on metal3 columns at equal distances from the pair's
  centre.
- xn1 and xn2 are one finger each on either side of the shared vss strip, both
  gates on a, with xn1 made a diode by metal1 from its upper gate pad to its
  drain. The mirror sits left of the pair with the a strips facing each other,
  so the drains of xn1 and xm1 join on metal1 across the 0.4 um gap.
- xl1 and xl2 have two fingers each in each pfet row, mirrored in each row about
  the vdd strip in the middle. The two rows are identical, so each device has
  half its fingers above the shared pads and half below. We do not cross them
  into a common centroid, because a and b would then swap sides between the
  rows and their drain buses would have to cross each other and the vdd links.
  A mismatch between xl1 and xl2 shifts the comparator's threshold.
- xt1 and xt2 are common-centroid (A B B A), as in the delay cell. The two
  fingers of xbn take the ends of the same diffusion, so no tail finger sits at
  an edge of it.

Taps and wells:

- A p+ tap row runs under the vss rail and an n+ tap row under the vdd rail, each
  0.3 um short of the cell's side edges.
- One n-well spans the full width, from 0.34 um above the diffusions of the nfet
  row to the top edge, and holds both pfet rows and xop.

Metal use:

- metal1 carries the rails, the full-width vbn_int and vbn_prop bars below and
  above the tails, the gate bars of the mirror, xrc, xon and xop, the vp bar over
  the shared pads, the gate column from xon to xop, and the join of the two a
  strips.
- metal2 carries a bus over each row, the b and c tracks, the risers from strips
  to the tracks, the stubs from the vss strips of the tails and the source of
  xon to the vss rail, the stubs from the vdd strips of the upper pfet row and
  xop to the vdd rail, and the vdd links from the lower pfet row to the upper.
- metal3 carries the columns that cross rows: a and b from the pair to both
  load rows, vp from the tails' vp bus to the last gate of xsc and xbp, vss from
  the mirror and xrc down to the tails' vss bus, and out from the drain of xon to
  the drain of xop.

The b track joins the drains of xm2 and xn2 and the gate of xrc. The c track
joins the drains of xrc and xsc and the gate column of the inverter. The drain
of xbp joins the vp bar at the last gate of xsc and xbp, where the vp column
lands.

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
     - lower gate pads of xm1 and xm2
   * - out
     - metal3
     - column from the drain of xon to the drain of xop
   * - vbn_int, vbn_prop
     - metal1
     - full-width bars below and above the tails
   * - vdd, vss
     - metal1
     - rails at the top and bottom edges

Size limits of the script
-------------------------

``spice_sizes`` stops the script when the schematic is missing or has no
subcircuit vco_buffer, when an instance in the subcircuit is not a kit device
with w and l in um and a whole nf, when a line of the subcircuit is continued
with +, or when a device is named twice. The script then stops with an error,
before drawing, when the sizes do not fit the floor plan:

- Every device of the floor plan must have a size, and the schematic must hold
  no device that the floor plan does not place.
- xm1 and xm2, xl1 and xl2, xt1 and xt2, and xn1 and xn2 must have equal w, l
  and nf.
- xt1 needs an even nf, xbn nf = 2, and xbn the finger width and l of the tails.
- xl1 needs an even nf, because half of it goes in each pfet row.
- xsc and xbp must have equal w, l and nf, because they share their gate pads.
- xm1, xn1, xrc, xon and xop must have nf = 1, and xon and xop the same l.
- Fingers must be at least 1.34 um wide in the tails and 0.75 um in xl1 and
  xsc, so that the via1 landings of their buses clear the gate pads.

While drawing, the script also stops when the load buses of a and b overlap,
when no vdd strip of the loads is clear of them for a link between the rows,
when xrc is too short for the c riser at its drain to pass the end of the b
track, when the vss riser of xon meets the tails' vp bus, or when two metal3
columns that run side by side are closer than 0.65 um.

Cell size and sign-off
----------------------

With the sizes of ``cells/vco_buffer.spice``, ``bin/alsize layout -cell
vco_buffer`` prints a bounding box of -8.325 to 8.325 um by 0 to 11.315 um, so
the cell is 16.65 um wide and 11.315 um high. The GDS reaches 0.005 um further
down, where the p+ implant of the tap row extends below the vss rail, and
signoff reports vco_buffer.area_um2 = 188.48 from it. The buffer with switched
sources that this layout replaces measured 234.55 um2.

The following results are from ``signoff run signoff/vco_pair.toml --only
drc,lvs,pex -v -j 2`` on this layout, with the other three cells drawn by
``bin/alsize layout -cell`` from the same build.

.. list-table::
   :header-rows: 1

   * - check
     - item
     - result
   * - drc
     - vco_buffer
     - pass, no violation
   * - lvs
     - vco_buffer
     - pass, 14 devices and 7 ports match
   * - lvs
     - vco_buffer/port_order
     - pass, as the configuration's ports
   * - pex
     - vco_buffer
     - pass, 54.42 fF and 0 resistors of wiring

The verdict of that run was SIGNOFF PARTIAL, because --only left the other
checks out. The drc, lvs and pex items of the delay cell, the control converter
and the replica bias passed in the same run.
