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

The cell is a stack of five rows between a vss rail at the bottom and a vdd rail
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
   * - loads
     - xd1, then xb1 xb2 xb2 xb1 in one diffusion, then xd2
     - xd1: outn, vdd; xb: outn, vdd, outp, vdd, outn; xd2: vdd, outp

The input pair, the tails and the vbp loads are common-centroid (A B B A). The
diode loads and the capacitors are single fingers, placed at equal distances on
either side of the axis. Each diode joins its lower gate pad to its outer drain
strip on metal1.

Taps and wells:

- A p+ tap row runs under the vss rail and an n+ tap row under the vdd rail, each
  0.3 um short of the cell's side edges.
- One n-well spans the full width, from below the load row to the top edge, and
  holds the n+ tap row.
- vss is the only net that taps the substrate.

Metal use:

- metal1 carries the rails (0.6 um high) and the gate bars (0.3 um high). The
  vbn_int, vbn_prop and vbp bars run across the full width. The inp and inn bars
  cover the input pair only.
- metal2 carries horizontal buses over each row, joined to the diffusion strips
  by via1, and the supply stubs that take the vss and vdd buses to the rails near
  both side edges.
- metal3 carries the output trunks, outn at x = -0.45 um and outp at x = +0.45 um
  from the axis, from the loads down to the capacitor gates, and two tail trunks
  between the tail row and the input pair.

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
     - full-width bar above the loads
   * - vbn_int, vbn_prop
     - metal1
     - full-width bars below and above the tails
   * - vdd, vss
     - metal1
     - rails at the top and bottom edges

Size limits of the script
-------------------------

The script stops with an error, before drawing, when the sizes do not fit the
floor plan:

- xm1 and xm2, xb1 and xb2, and xt1 and xt2 must have equal w, l and nf, with nf
  even.
- xd1 and xd2 must have nf = 1.
- Fingers must be at least 0.94 um wide in the tail row, 1.44 um in the input
  pair and 1.25 um in the load row, so that the via1 landings of the outer buses
  clear the gate pads.

Cell size and sign-off
----------------------

With the sizes of the committed spec, ``bin/alsize layout -cell vco_delay_cell``
prints a bounding box of -5.855 to 5.855 um by 0 to 17.855 um, so the cell is
11.71 um wide and 17.855 um high (209.14 um2 in the signoff run of 2026-12-20
with the sized cells, where drc, lvs, pex and the four faults passed again).

The following results are from ``signoff run signoff/vco_pair.toml --only
drc,lvs,pex,faults -v``, run on the cell with its first sizes, from before alsize size (6/1 input
pair, 4/2 tail halves), which was 18.855 um high.

.. list-table::
   :header-rows: 1

   * - check
     - item
     - result
   * - drc
     - vco_delay_cell
     - pass, no violation
   * - lvs
     - vco_delay_cell
     - pass, 10 devices and 9 ports match
   * - lvs
     - vco_delay_cell/port_order
     - pass, as the configuration's ports
   * - pex
     - vco_delay_cell
     - pass, 40.59 fF and 0 resistors of wiring
   * - faults
     - ports_swapped
     - pass, caught by lvs:vco_delay_cell
   * - faults
     - cut_spacing
     - pass, caught by drc:vco_delay_cell/ct.2 (KLayout, mcon spacing)
   * - faults
     - load_width_past_tolerance
     - pass, caught by lvs:vco_delay_cell (W = 2.03 against 2)
   * - faults
     - control_output_short
     - pass, caught by lvs:vco_delay_cell (outp and vbn_int shorted)

The same run reported the figures vco_delay_cell.area_um2 = 220.85 and
vco_delay_cell.wiring_fF = 40.588. Its verdict was SIGNOFF FAIL. Every item of
vco_delay_cell passed, and the failing items were pending rows under which
nothing fails yet. These are the drc, lvs and pex rows of the pair, which has no
layout, and the fault rows of the project's pending list.
