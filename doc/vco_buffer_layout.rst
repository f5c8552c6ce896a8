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

The cell is a stack of five device rows between a vss rail at the bottom and a
vdd rail at the top. A channel of three metal2 tracks lies between the nfet rows
and the pfet rows. The tails, the input pair and the loads are centred on the
cell's vertical axis.

.. list-table:: Rows, bottom up
   :header-rows: 1

   * - row
     - devices and finger order
     - diffusion strips, left to right
   * - tails
     - one diffusion, gates xbn xt1 xt2 xt2 xt1 xbn
     - vp, vss, cs, vss, cs, vss, vp
   * - input pair and output nfets
     - xi2n, xi1n, xno and xnd on the left, xm1 xm2 in one diffusion on the axis
     - xi2n: out, vss; xi1n: vss, ob; xno: o, vss; xnd: vss, dn; pair: a, cs, b
   * - channel
     - no devices
     - tracks from the bottom: dn and ob, then o, then a and b
   * - output pfets
     - xi2p, xi1p, xsu, xcu (four fingers), xsd
     - xi2p: out, vdd; xi1p: vdd, ob; xsu: vdd, u; xcu: u, o, u, o, u; xsd: vdd, d
   * - cascodes
     - xbp (two fingers), xcd (four fingers)
     - xbp: vdd, vp, vdd; xcd: d, dn, d, dn, d
   * - loads
     - one diffusion, gates xl1 xl1 xl1 xl2 xl2 xl2
     - a, vdd, a, vdd, b, vdd, b

The inverters are drawn as columns. xi1n sits under xi1p and xi2n under xi2p, so
their gates join on metal1 straight across the channel and their drains on
metal3.

Matching:

- xm1 and xm2 are one finger each on either side of the shared cs strip, mirrored
  about the axis. Their drains rise to the loads on metal3 columns at equal
  distances from the axis.
- xl1 and xl2 have three fingers each in one diffusion, mirrored about the vdd
  strip on the axis. Three fingers a side cannot form a common centroid in one
  row, so we use mirror symmetry.
- xt1 and xt2 are common-centroid (A B B A), as in the delay cell. The two
  fingers of xbn take the ends of the same diffusion, so no tail finger sits at
  an edge of it.
- xcu and xcd are not a matched pair in this layout. Each is 9.45 um long, and
  the two do not fit side by side in the cell's width, so they are in different
  rows. Their currents set the rising and falling slew of o, and a mismatch
  between them can shift the duty cycle at out.

Taps and wells:

- A p+ tap row runs under the vss rail and an n+ tap row under the vdd rail, each
  0.3 um short of the cell's side edges.
- One n-well spans the full width, from 0.34 um above the diffusion of the input
  pair to the top edge, and holds the three pfet rows.

Metal use:

- metal1 carries the rails, the full-width vbn_int and vbn_prop bars below and
  above the tails, the gate bars and the inverters' gate columns. The gates of the
  loads join the top gate bars of the cascodes, which are all on vp.
- metal2 carries a bus over each row, the channel tracks, and the stubs from the
  vss strips of the tails and the vdd strips of the loads to the rails.
- metal3 carries the columns that cross rows: a and b from the pair to the loads,
  vp from the tails' vp bus to the gate bars of xcu and the cascodes, dn from xcd
  to the channel, o from xcu and xno to the channel, out and ob across the
  channel, vss from the output nfets down to the tails' vss bus, and vdd from the
  output pfets and xbp up to the loads' vdd bus.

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
     - column from the drain of xi2n to the drain of xi2p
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
- xm1 and xm2, xl1 and xl2, and xt1 and xt2 must have equal w, l and nf.
- xt1 needs an even nf, xbn nf = 2, and xbn the finger width and l of the tails.
- xbp and xcd must have equal finger widths, because their gate bars are joined.
- xm1, xsu, xsd, xnd, xno and the four inverter devices must have nf = 1, and the
  two devices of each inverter the same l.
- Fingers must be at least 1.34 um wide in the tails and 0.75 um in xl1, xcu,
  xcd, xbp, xsu and xsd, so that the via1 landings of their buses clear the gate
  pads.

While drawing, the script also stops when the output nfets reach the input pair,
when the n-well does not fit between the pair and the output pfets, when the vp
column misses the gate bars of xcu or xcd, or when two metal3 columns that run
side by side are closer than 0.65 um.

Cell size and sign-off
----------------------

With the sizes of ``cells/vco_buffer.spice``, ``bin/alsize layout -cell
vco_buffer`` prints a bounding box of -7.685 to 7.685 um by 0 to 15.255 um, so
the cell is 15.37 um wide and 15.255 um high. The GDS reaches 0.005 um further
down, where the p+ implant of the tap row extends below the vss rail, and
signoff reports vco_buffer.area_um2 = 234.55 from it.

The following results are from ``signoff run signoff/vco_pair.toml --only
drc,lvs,pex -v`` on this layout.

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
     - pass, 18 devices and 7 ports match
   * - lvs
     - vco_buffer/port_order
     - pass, as the configuration's ports
   * - pex
     - vco_buffer
     - pass, 74.95 fF and 0 resistors of wiring

The verdict of that run was SIGNOFF PARTIAL, because --only left the other
checks out. The drc, lvs and pex items of the delay cell, the control converter
and the replica bias passed in the same run.
