Output buffer
=============

vco_buffer turns the ring's differential outputs into one CMOS output. The ring
gives it little to work with: both outputs sit near VDD, and at the cold corners
each swings by about 0.12 V (reports/ring.md). A plain NMOS pair with a PMOS
mirror load does not fit under 0.9 V there, because the mirror's diode drops
abs(Vtp), up to 0.72 V at sf, -40 C, which puts the pair's drains below its
common source. The buffer therefore folds the pair's currents into an NMOS
mirror, in the same form as the first stage of the bias amplifiers (VCO pair
architecture, section Control converter).

- The input pair (xm1, xm2) draws one delay-cell tail from its drains a and b.
  Each drain also has a PMOS source (xl1, xl2) of 1.25 tail currents. What the
  pair leaves of it at a flows into the diode xn1, and xn2 copies that current
  out of b. The net current into b is then the difference of the pair's two
  currents, so b rises toward VDD while inp is above inn and falls to the
  pair's common source otherwise. The threshold lies where the pair's currents
  are equal and not where one side exceeds a fraction of the tail, so the
  comparator has no dead zone and a small ring swing still moves b.
- Each source carries more than the whole tail, so xn1 keeps at least a
  quarter of a tail and a stays at an NMOS diode voltage whatever the pair
  does.
- b falls only to the pair's common source, where the PMOS of an inverter
  would see a gate drive near abs(Vtp) at sf, -40 C. b therefore drives the
  restorer xrc, a weak NMOS (0.42/4), against a PMOS source xsc of one tail
  half. With b high xrc pulls c to ground. With b at the common source xrc
  carries less than xsc, which pulls c up to near VDD.
- One inverter (xon, xop) drives out from c, so out is high while inp is
  above inn.

The tail halves (xt1, xt2) and the bias branch (xbn) are copies of the delay
cell's tail halves on vbn_int and vbn_prop, so the buffer's currents follow the
ring's. xbn carries one tail half into the diode xbp, which sets vp for xl1, xl2
and xsc.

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
cells/vco_buffer.spice, which the layout script reads. The cell has 14 devices.

.. list-table::
   :header-rows: 1

   * - device
     - W/L (um)
     - fingers
     - role
   * - xbn, xbp
     - 3.5/2, 2/2
     - 2, 2
     - bias branch of one tail half into the diode that sets vp
   * - xt1, xt2
     - 3.5/2
     - 2
     - tail halves on vbn_int and vbn_prop, one delay-cell tail in all
   * - xm1, xm2
     - 1/1
     - 1
     - input pair, drains a and b
   * - xl1, xl2
     - 5/2
     - 4
     - PMOS sources on a and b, 1.25 tail currents each
   * - xn1, xn2
     - 1/2
     - 1
     - NMOS mirror, diode xn1 on a and output xn2 on b
   * - xrc
     - 0.42/4
     - 1
     - restorer, gate on b and drain on c
   * - xsc
     - 2/2
     - 2
     - PMOS source of one tail half on c
   * - xon, xop
     - 0.84/0.35, 2/0.35
     - 1, 1
     - output inverter

Results
-------

The runs below are of 2026-12-21, on the pair's schematic with the weak-diode
delay cell. The switched-source buffer's figures beside them come from the
first whole signoff run of the weak-diode cell, and its osc figures from the
signoff sim runs of the same day.

The freq bench (``signoff sim signoff/vco_pair.toml freq --schematic``) runs
both controls at 0.5 V with 10 fF on each output. It prints each VCO's supply
current, which includes its ring, its bias blocks and its buffer, and the duty
cycle of the buffered output at VDD/2 over 8 settled periods. The table gives
VCO A's figures. No row binds the duty cycle of this bench.

.. list-table::
   :header-rows: 1

   * - corner
     - f0 (MHz)
     - supply current (uA)
     - duty cycle (%)
   * - tt
     - 9.199
     - 19.20
     - 54.2
   * - ss_cold
     - 7.074
     - 12.07
     - 51.7
   * - ff_hot
     - 10.991
     - 29.01
     - 54.0
   * - sf_cold
     - 7.933
     - 13.75
     - 52.9
   * - fs_cold
     - 7.546
     - 13.84
     - 53.0
   * - fs_hot
     - 9.428
     - 25.01
     - 53.9
   * - ff_hot_low
     - 5.889
     - 13.24
     - 55.4
   * - ss_cold_high
     - 13.694
     - 27.96
     - 53.1

The duty cycle sits 2 to 5 points above 50% at every corner. c falls through
xrc, which b drives well past threshold, but rises at the one tail half of xsc,
so out rises sooner after a crossing of the ring than it falls. With the
switched-source buffer that this one replaces, the freq bench read 40.4 to
57.0% and a supply current 0.4 to 1.6 uA lower. The split of one VCO's current
in reports/pair_schematic.md (``make pair-report`` from the whole signoff run
of 2026-12-21 with this buffer) gives the buffer 3.48 uA at tt and 6.12 uA at
ff_hot, against 4 and 6 uA of the budget, so it lies 0.12 uA above its budget
at ff_hot while the VCO's total of 29.00 uA stays within the 35 uA of the
budget and the 40 uA of the current row. The switched-source buffer drew
2.41 and 4.54 uA with the first delay cell.

The duty rows and the start rows bind at ss_cold over the 20 mismatch samples
of the start bench (``signoff sim signoff/vco_pair.toml start --corner ss_cold
--schematic --samples 20``). The bench still runs without the circuit's noise
sources.

.. list-table::
   :header-rows: 1

   * - buffer
     - VCO
     - never starts
     - starts after 2 us
     - duty cycle outside 40 to 60%
   * - folded
     - A
     - none
     - 4
     - 1
   * - folded
     - B
     - 1
     - none
     - 1
   * - switched sources
     - A
     - 1
     - 4
     - 4
   * - switched sources
     - B
     - 3
     - 2
     - 4

With the folded buffer every sample of VCO A starts. Samples 6, 14, 15 and 19
take 2.089 to 2.516 us and the others 1.06 to 2.00 us, and the duty cycle is
41.6 to 56.5% except 68.8% in sample 15. VCO B starts in 0.92 to 1.77 us with a
duty cycle of 45.3 to 57.9%, except sample 8, which never starts (read as
4.1 us, duty cycle 0%).

The osc bench runs one VCO with its own bias at V_int = V_prop = 0.45 and
0.55 V by VDD = 0.9 and 1.1 V (``signoff sim signoff/vco_pair.toml osc
--corner C --schematic --samples 20``, at sf_cold, ss_cold and tt). At 0.9 V a
point needs 90 mV of late ring swing. With the folded buffer only sample 15
stops, at each of the three corners, and in each case its ring decays.

.. list-table::
   :header-rows: 1

   * - corner
     - samples stopped, folded
     - stopped points of sample 15, late ring swing (mV)
     - samples stopped, switched sources
   * - sf_cold
     - 1
     - 0.9 V with V_int 0.45 V (89.5) and 0.55 V (23.1)
     - 8
   * - ss_cold
     - 1
     - 0.9 V with V_int 0.55 V (35.3)
     - 3
   * - tt
     - 1
     - 0.9 V with V_int 0.55 V (65.3)
     - 1

The layout (Buffer layout, section Cell size and sign-off) measures
188.48 um2 with 54.42 fF of wiring, against 234.55 um2 for the switched-source
buffer. drc, lvs (14 devices and 7 ports) and pex pass in ``signoff run
signoff/vco_pair.toml --only drc,lvs,pex -v``.

Caveats
-------

- The row vco_running still misses at sf_cold, because the ring of sample 15
  decays. It decayed at the same points with the first buffer, so the cause
  lies in the delay cell and its bias (Delay cell, section Caveats). The row
  stands as a stretch row while it misses, with its figures in the pending row
  alsize:command:size.
- The start bench sees only the buffered outputs, so it does not show whether
  the ring of VCO B's sample 8 runs.
- A mismatch of xl1 against xl2, or of xn1 against xn2, offsets the
  comparator's threshold. The layout places xl1 and xl2 side by side in two
  rows and not in a common centroid (Buffer layout, section Floor plan).

Earlier buffers
---------------

The first buffer gave the pair PMOS loads of 0.75 of the tail, so that the
side carrying more than its load pulled its drain to the common source. Each
drain switched a PMOS source of two tail halves onto an output node o, one
directly and one through an NMOS mirror, and two inverters squared o. At
sf, -40 C its PMOS switches saw about 0.64 V of gate drive (VDD less the
common source) against abs(Vtp) of 0.72 V and conducted weakly, and o
integrated the difference of the up and down charge. At every stopped point
of the osc bench outside sample 15 the ring kept its swing while the output
sat at a rail. A probe of sf_cold sample 3 at 0.9 V and V_int 0.45 V, in an
uncommitted copy of the deck, showed o held between 0.75 and 0.89 V with at
most 225 nA up and 246 nA down into o, where about 1 uA was intended.

We then tried three buffers, each with ``signoff sim signoff/vco_pair.toml osc
--corner sf_cold --schematic --samples 20``, and set them beside the first one
in the table below. Of the three, only the folded comparator is committed.

.. list-table::
   :header-rows: 1

   * - buffer
     - samples stopped of 20
     - cause
   * - switched sources (first buffer)
     - 8
     - weak PMOS switches, so o drifts
   * - restorers on both comparator drains into a NOR latch, loads 0.75 of
       the tail
     - 9
     - With a small ring swing a and b fall only part way. In sample 3 at
       0.9 V and V_int 0.55 V, with 67 mV of ring swing, a moved from 0.56 to
       0.88 V and b from 0.60 to 0.88 V, with the common source at 0.28 V.
   * - the same with loads at 0.6 of the tail
     - 6
     - Under mismatch the weak-inversion mirror of the loads set them below
       half the tail, and in sample 9 both drains sat low together (0.18 V).
   * - folded comparator, adopted
     - 1
     - sample 15, whose ring itself decays
