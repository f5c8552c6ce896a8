Output buffer
=============

vco_buffer turns the ring's differential outputs into one CMOS output. The ring
gives it little to work with: both outputs sit near VDD, and at the cold corners
each swings by about 0.12 V (reports/ring.md). A plain NMOS pair with a PMOS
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
  is at the common source is meant to be on, so that o swings from rail to
  rail. At sf, -40 C it conducts only weakly (section Caveats).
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
figures below are VCO A's on the pair's schematic with the first delay cell,
from the signoff run of 2026-12-21 that reports/pair_schematic.md names (VCO B
reads the same). No row binds them. The duty rows bind at ss_cold over the
start bench's 20 mismatch samples, and in the first whole signoff run of the
weak-diode cell 4 samples of each VCO lie outside 40 to 60%. VCO A reads 34.7,
38.8 and 39.9% in running rings and 100% in sample 15, which never starts, and
VCO B reads 61.9% in a running ring and 0, 0 and 100% in the three samples
that never start.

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
the layout (Buffer layout), so their mismatch adds to the spread of the start
bench's samples.

With the first delay cell the buffer draws 2.41 uA at tt and 4.54 uA at
ff_hot, against the 4 and 6 uA of the budget (reports/pair_schematic.md). Its
layout measures 234.55 um2 in the first whole signoff run of the weak-diode
cell, and drc, lvs and pex pass.

Caveats
-------

- At the cold corners the output can stop while the ring runs. The osc bench
  (benches/osc.spice, signoff sim of 2026-12-21, schematic, 20 samples) stops
  at one point or more in 8 samples at sf_cold, 3 at ss_cold and 1 at tt. The
  ring itself decays only in sample 15, and at every other stopped point the
  ring keeps its swing while the buffer's output does not toggle.
- A probe of sf_cold sample 3 at 0.9 V and V_int of 0.45 V, in a copy of its
  deck with current probes on o that is not committed, showed a and b swinging
  from 0.27 to 0.88 V and o held between 0.75 and 0.89 V, never reaching the
  first inverter's threshold. The up and down currents into o were at most
  225 and 246 nA, while the up source is set for about one tail current, about
  1 uA there. xsu and xsd see a gate drive of VDD less the comparator's common
  source, about 0.64 V, against abs(Vtp) of 0.72 V at sf, -40 C, so they
  conduct weakly. o has nothing to restore it and integrates the difference of
  the up and down charge.
- The buffer must be redesigned so that its switches are driven past
  threshold at the cold corners. This is open, and the row vco_running stands
  as a stretch row with its figures in the pending row alsize:command:size.
