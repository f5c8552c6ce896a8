ALSIZE := bin/alsize
TCLSH  := tclsh

.PHONY: all tables layouts netlists proof test check signoff ring thresholds load-width tail-step res-tc delay-cell-sizes clean bias-dc loop amp step pair-report

all: tables netlists layouts

# Device tables at the conditions that spec/pair.tcl names, and the fits of
# eta and the poly resistors there, the window corners with their passives
tables:
	$(ALSIZE) char -corner tt -vdd 1.0 -temp 27
	$(ALSIZE) char -corner ss -vdd 0.9 -temp -40
	$(ALSIZE) char -corner sf -vdd 0.9 -temp -40
	$(ALSIZE) char -corner fs -vdd 1.1 -temp 85
	$(ALSIZE) char -corner ff -vdd 0.9 -temp 85
	$(ALSIZE) char -corner ss -vdd 1.1 -temp -40
	$(ALSIZE) fit -corner tt -vdd 1.0 -temp 27
	$(ALSIZE) fit -corner ss -vdd 0.9 -temp -40
	$(ALSIZE) fit -corner sf -vdd 0.9 -temp -40
	$(ALSIZE) fit -corner fs -vdd 1.1 -temp 85
	$(ALSIZE) fit -corner ff -vdd 0.9 -temp 85 -res high
	$(ALSIZE) fit -corner ss -vdd 1.1 -temp -40 -res low

# The cells' templates (cells/*.spice.in) sized by alsize size into build/
netlists: tables
	$(ALSIZE) size spec/pair.tcl -out build/vco_pair.spice

# The proof of the sizing predictions (reports/proof.md)
proof: netlists
	$(ALSIZE) verify

layouts: netlists
	$(ALSIZE) layout

check:
	$(TCLSH) tests/all.tcl

signoff: layouts
	signoff run signoff/vco_pair.toml

test: netlists layouts
	$(TCLSH) tests/all.tcl
	$(ALSIZE) verify
	signoff run signoff/vco_pair.toml

ring:
	$(TCLSH) benches/ring.tcl

# Thresholds of reports/thresholds.md, printed by alsize char at VDD 1.0 V
thresholds:
	@for corner in tt ss ff sf fs; do for temp in -40 85; do \
	    $(ALSIZE) char -corner $$corner -vdd 1.0 -temp $$temp -jobs 2 || exit 1; \
	done; done

clean:
	rm -rf build

# Stage gain at balance and ring start-up with the cell's vbp device (4/1) and widened to 16/1 and 20/1.
# A run is named PROCESS_VDD_TEMP_GATE_WIDTH; GATE off puts the extra device's gate at vdd.
SPINIT := $(PDK_ROOT)/sky130A/libs.tech/combined/spinit
MODELS := $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice
LOAD_WIDTH_CORNERS := tt_1.0_27 sf_0.9_-40 ss_0.9_-40 fs_0.9_-40 fs_1.1_85 ff_1.1_85
LOAD_WIDTH_RUNS := $(foreach corner,$(LOAD_WIDTH_CORNERS),$(foreach extra,off_12 vbp_12 vbp_16,\
	build/load_width/$(corner)_$(extra)/figures))

load-width: $(LOAD_WIDTH_RUNS)
	@for run in $^; do echo "$$(basename $$(dirname $$run)): $$(tr '\n' ' ' < $$run)"; done

# Both studies run the fit ring's cell of alsize fit at tt, the weak-diode cell of the load study since 2026-12-21
REFERENCE_CELL := $(CURDIR)/build/char/run/fit_tt_1.00V_27C/vco_delay_cell.spice

build/load_width/%/figures: benches/load_width.spice $(REFERENCE_CELL)
	@mkdir -p $(@D)
	@cp $(SPINIT) $(@D)/.spiceinit
	@set -- $$(echo $* | tr _ ' '); gate=$$4; [ $$gate = off ] && gate=vdd; \
	sed -e "s|@MODELS@|$(MODELS)|" -e "s|@CELL@|$(REFERENCE_CELL)|" -e "s|@PROCESS@|$$1|" \
	    -e "s|@VDD@|$$2|" -e "s|@TEMP@|$$3|" -e "s|@XGATE@|$$gate|" -e "s|@WEXTRA@|$$5|" \
	    benches/load_width.spice > $(@D)/deck.spice
	@cd $(@D) && ngspice -b deck.spice > run.log 2>&1 || { echo "load-width: ngspice failed in $(@D)" >&2; exit 1; }
	@grep -E '^(a0|vbp_v|ring_pp_v|ring_growth) = ' $(@D)/run.log > $@.new
	@[ $$(wc -l < $@.new) -eq 4 ] || { echo "load-width: figures missing in $(@D)/run.log" >&2; exit 1; }
	@mv $@.new $@

tail-step: $(REFERENCE_CELL)
	@mkdir -p build/tail_step
	@cp $(SPINIT) build/tail_step/.spiceinit
	@sed -e "s|@MODELS@|$(MODELS)|" -e "s|@CELL@|$(REFERENCE_CELL)|" benches/tail_step.spice > build/tail_step/deck.spice
	@cd build/tail_step && ngspice -b deck.spice > run.log 2>&1 || \
	    { echo "tail-step: ngspice failed, see build/tail_step/run.log" >&2; exit 1; }
	@grep -E '^t_settle_ns = ' build/tail_step/run.log || { echo "tail-step: no figure" >&2; exit 1; }

$(REFERENCE_CELL):
	$(ALSIZE) char -corner tt -vdd 1.0 -temp 27
	$(ALSIZE) fit -corner tt -vdd 1.0 -temp 27

# Resistance of res_xhigh_po and res_high_po at tnom, -40 and 85 C against the card's temperature coefficients
res-tc:
	$(TCLSH) benches/res_tc.tcl

# Bias blocks of one VCO: reports/bias_dc.md, loop.md, amp.md and step.md
bias-dc:
	$(TCLSH) benches/bias.tcl dc

loop:
	$(TCLSH) benches/bias.tcl loop

amp:
	$(TCLSH) benches/bias.tcl amp

step:
	$(TCLSH) benches/bias.tcl step

# reports/pair_schematic.md from the last whole signoff run of the pair and the
# current split of one VCO at tt and ff_hot; the signoff run must come first
pair-report:
	$(TCLSH) benches/pair_report.tcl

# Table look-ups behind the delay cell's sizes
delay-cell-sizes: tables
	$(ALSIZE) char -corner fs -vdd 1.1 -temp 85
	$(ALSIZE) char -corner sf -vdd 0.9 -temp -40
	$(TCLSH) benches/delay_cell_sizes.tcl
