# alsize

alsize sizes and signs off a matched pair of current-controlled ring VCOs on SKY130, the front end of a force-balanced, BBPLL-based Wheatstone-bridge sensor interface. Each VCO is a four-stage differential ring of delay cells with symmetric PMOS loads (a weak diode and a vbp-biased device that sets the load) and replica-bias feedback, tuned by its tail current through a resistive control converter. The devices are nfet_01v8_lvt and pfet_01v8_lvt with L of 0.35 um or more, on a 1.0 V supply (0.9 to 1.1 V). The plan is doc/architecture.md and the specification is signoff/vco_pair.limits.toml, a locked copy.

The tool is one Tcl entry point, bin/alsize, with the packages in lib/alsize. The cells are hand-written SPICE templates in cells/ (CELL.spice.in), whose device sizes alsize size fills in from the designer's targets in spec/pair.tcl. The buffer (cells/vco_buffer.spice) carries its own sizes, and vco_core and vco_pair are templates without sizes. Magic Tcl scripts in layout/ draw them from the same sizes, and plain ngspice decks in benches/ simulate them.

## Status

This release holds the device tables (`alsize char`) with the ring model's fit (`alsize fit`), the sizing of one VCO's cells (`alsize size`) and the proof of its predictions (`alsize verify`), the delay cell (vco_delay_cell), the bias blocks of a VCO (vco_control, the control converter, and vco_replica_bias, the replica bias with the VCO's divider and bias branch) and the output buffer (vco_buffer) through layout and sign-off, the schematic ring bench, and the benches of the bias blocks. The pair (vco_pair, two vco_core of four delay cells, replica bias, two converters and a buffer each) exists as a schematic, and signoff judges its frequency, current, tuning, start-up and duty rows on it with the freq, tune and start benches. signoff also judges the project's own rows of the delay cell with the ring bench, among them the error band, and of one VCO with the osc bench. The error band and the row of one VCO stand as stretch rows while they miss. The supply bench is built, and `alsize sim` runs it with the others over the grid, but it is not yet in signoff's configuration because of CI's run time (signoff/pending). Everything of the specification that is not built or not met yet is listed in signoff/pending, which CI prints.

| command | state |
|---|---|
| alsize char | built |
| alsize fit | built |
| alsize size | built: the tail current is centred between the window corners ff_hot_low and ss_cold_high; keeping every ring running under mismatch is open, and its rows delay_cell_band and vco_running are stretch rows while they miss (signoff/pending) |
| alsize verify | built for the proof; the guard-ring check is open |
| alsize layout | built |
| alsize sim | built: the pair's benches over the grid of process, temperature and VDD, reports/sim.md |
| alsize mc, views | not built yet: they exit 2 and name their row in signoff/pending |

## Set-up

The tools must be on PATH:

| tool | used for |
|---|---|
| signoff | the project's sign-off |
| ngspice | device tables and benches |
| Magic | layout, with the kit's sky130A.magicrc |
| netgen | LVS, called by signoff |
| tclsh 8.6 with tcllib | bin/alsize (tcllib's math::special) and the test suite |
| make, patch, rsync | the build, planted faults and the lock copy |

PDK_ROOT must hold sky130A. The locked specification is refreshed with `rsync -rl --exclude pending ../shared/lock/ .` from the project's root.

## Commands

- `make` builds the device tables at the six conditions that spec/pair.tcl names (tt at 1.0 V and 27 C, ss and sf at 0.9 V and -40 C, fs at 1.1 V and 85 C, and the window corners ff at 0.9 V and 85 C and ss at 1.1 V and -40 C) in build/char/, fits eta and the poly resistors at each of them (`alsize fit`, with `-res high` or `-res low` for a window corner's passives), sizes the cells with `alsize size spec/pair.tcl -out build/vco_pair.spice` and draws every layout into build/layout/. alsize size writes build/vco_pair.spice (every cell, with vco_pair last, signoff's schematic of the pair), one netlist a cell in build/netlist/ (which signoff and the benches read), build/sizes.tcl (which the layout scripts read) and build/predictions.tcl.
- `make test` runs the test suite (tests/all.tcl, whose last line is `N passed, N failed`), then `alsize verify`, the proof of the predictions (reports/proof.md), and then `signoff run signoff/vco_pair.toml`.

`signoff` is the project's sign-off. Its last line is the verdict, and only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on signoff/pending.

signoff/bias_study.toml is a second configuration of the same cells for studies that CI does not run. Its bench benches/vbp_error.spice gives vbp of the replica loop and of its preset floor, and `signoff sim signoff/bias_study.toml vbp_error --corner tt --schematic --samples 20` (and the same at sf_cold) gives the spread under mismatch from which the ring bench takes its error band.

Other targets make the reports: `make proof` writes reports/proof.md, `make ring` writes reports/ring.md, `make bias-dc`, `make loop`, `make amp` and `make step` write reports/bias_dc.md, loop.md, amp.md and step.md for the bias blocks, `make res-tc` writes reports/res_tc.md, `make pair-report` writes reports/pair_schematic.md from the last whole `signoff run` and a split of one VCO's current, and `make thresholds`, `make load-width`, `make tail-step` and `make delay-cell-sizes` print the figures of reports/thresholds.md, reports/load_width.md and doc/vco_delay_cell.rst. The load-width and tail-step studies run the fit ring's cell of `alsize fit` at tt, which is the weak-diode cell of the load study (4.5/1 pair, 0.42/4 diode, 2/1 vbp device, 3.5/2 tails); reports/load_width.md and the tail-step figure of doc/vco_delay_cell.rst are their runs with the first cell's sizes, from before that change, and were not run again.

## Tests

A failing case of the suite stays in and is listed as an `alsize:miss:NAME` row of signoff/pending. The suite prints each listed miss by name and counts only unlisted failures. A listed miss that passes again is counted as a failure until its row is removed.
