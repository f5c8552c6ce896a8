Output buffer
=============

vco_buffer turns the ring's differential outputs into one CMOS output. The ring
gives it little to work with: both outputs sit near VDD, and at the cold corners
each swings by about 0.1 V (reports/ring.md). A plain NMOS pair with a PMOS
mirror load does not fit under 0.9 V there, because the mirror's diode drops
abs(Vtp), up to 0.72 V at sf, -40 C, which puts the pair's drains below its
common source. The buffer therefore avoids a PMOS diode in series with the pair.

- The input pair (xm1, xm2) has PMOS current sources (xl1, xl2) as loads, each
  at 0.75 of the pair's tail. The side that takes more than its load pulls its
  drain down to the pair's common source, and the other side's drain rises to
  VDD, so the pair works as a comparator with drains (a, b) that swing from the
  common source to VDD.
- Each drain switches a PMOS current source onto the output node o: a through
  xsu and xcu directly, b through xsd and xcd into the NMOS mirror xnd, xno. A
  PMOS switch whose gate rests at VDD is off at every corner, and one whose gate
  is at the common source is on, so o swings from rail to rail.
- Two inverters square o and drive the output.

The tail halves (xt1, xt2) and the bias branch (xbn) are copies of the delay
cell's tail halves on vbn_int and vbn_prop, so the buffer's currents follow the
ring's. The up source carries two tail halves and the down mirror gives twice
that, which makes o fall about as fast as it rises once the mirror's delay is
counted. Both were set so that the duty cycle at ss, -40 C, 0.9 V sits near
50%, where the duty rows bind.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - meaning
   * - inp, inn
     - input
     - the ring's outputs (p1 and n1 of vco_core)
   * - out
     - output
     - CMOS output, high while inp is above inn
   * - vbn_int, vbn_prop
     - input
     - tail lines of the VCO's converters
   * - vdd, vss
     - supply
     - supply of the VCO and the one ground

Devices
-------

W is the whole width of a device over its fingers. The sizes are written in
cells/vco_buffer.spice, which the layout script reads.

.. list-table::
   :header-rows: 1

   * - device
     - W/L (um)
     - fingers
     - role
   * - xt1, xt2
     - 3.5/2
     - 2
     - tail halves on vbn_int and vbn_prop, one delay-cell tail in all
   * - xm1, xm2
     - 1/1
     - 1
     - input pair
   * - xl1, xl2
     - 3/2
     - 3
     - loads, 0.75 of the tail each
   * - xbn, xbp
     - 3.5/2, 2/2
     - 2, 2
     - bias branch of one tail half into the diode that sets vp
   * - xsu, xsd
     - 1.5/0.35
     - 1
     - switches driven by a and b
   * - xcu, xcd
     - 4/2
     - 4
     - sources of two tail halves for the up and the down path
   * - xnd, xno
     - 0.42/0.5, 0.84/0.5
     - 1, 1
     - down mirror, gain two
   * - xi1n, xi1p
     - 0.42/0.35, 1/0.35
     - 1, 1
     - first inverter
   * - xi2n, xi2p
     - 0.84/0.35, 2/0.35
     - 1, 1
     - output inverter

Results
-------

The freq bench prints the duty cycle of each buffered output at VDD/2 over 8
settled periods, with both controls at 0.5 V and 10 fF on the output. The
figures below are VCO A's on the pair's schematic, from the signoff run of
2026-12-21 that reports/pair_schematic.md names (VCO B reads the same). No
row binds them. The duty rows bind at ss_cold over 20 mismatch samples, which
the start bench will judge.

.. list-table::
   :header-rows: 1

   * - corner
     - f0 (MHz)
     - duty cycle (%)
   * - tt
     - 9.269
     - 47.8
   * - ss_cold
     - 7.031
     - 50.4
   * - ff_hot
     - 7.450
     - 49.2
   * - sf_cold
     - 7.819
     - 58.3
   * - fs_cold
     - 7.535
     - 46.9
   * - fs_hot
     - 6.654
     - 43.9
   * - ff_hot_low
     - 3.855
     - 48.3
   * - ss_cold_high
     - 14.074
     - 48.8

The duty cycle moves with the first inverter's threshold, which lies low at
sf, -40 C, where abs(Vtp) is 0.72 V and Vtn 0.50 V, and high at fs, 85 C,
because o slews at a fixed current and reaches a threshold off mid-supply
sooner on one edge than on the other. sf_cold is the
corner with the least margin (58.3% against 60%) and is not one of the duty
rows' corners. The up and down sources xcu and xcd sit in different rows of
the layout (doc/vco_buffer_layout.rst), so their mismatch adds to the spread
that the start bench's samples will show.

The buffer draws 2.41 uA at tt and 4.54 uA at ff_hot, against the 4 and 6 uA
of the budget (reports/pair_schematic.md). Its layout measures 234.55 um2 in
signoff's run, and drc, lvs and pex pass.
