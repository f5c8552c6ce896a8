ALSIZE := bin/alsize
TCLSH  := tclsh

.PHONY: all tables layouts netlists test check signoff ring thresholds load-width tail-step clean

all: tables netlists layouts

tables:
	$(ALSIZE) char -corner tt -vdd 1.0 -temp 27
	$(ALSIZE) char -corner ss -vdd 0.9 -temp -40

# The cells are hand-written; their netlists are copied to build/ for the benches.
netlists:
	mkdir -p build/netlist
	cp cells/*.spice build/netlist/

layouts:
	$(ALSIZE) layout

check:
	$(TCLSH) tests/all.tcl

signoff: layouts
	signoff run signoff/vco_pair.toml

test: netlists layouts
	$(TCLSH) tests/all.tcl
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

# Stage gain at balance and ring start-up with the cell's vbp device (4/1) and widened to 16/1 and 20/1
LOAD_WIDTH_CORNERS := tt:1.0:27 sf:0.9:-40 ss:0.9:-40 fs:0.9:-40 fs:1.1:85 ff:1.1:85
load-width:
	@mkdir -p build/load_width
	@for corner in $(LOAD_WIDTH_CORNERS); do \
	  for extra in off:12 vbp:12 vbp:16; do \
	    set -- $$(echo $$corner:$$extra | tr : ' '); \
	    gate=$$4; [ $$gate = off ] && gate=vdd; \
	    deck=build/load_width/$$1_$$3_$$4_$$5.spice; \
	    sed -e "s|@MODELS@|$$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice|" \
	        -e "s|@ROOT@|$$PWD|" -e "s|@PROCESS@|$$1|" -e "s|@VDD@|$$2|" \
	        -e "s|@TEMP@|$$3|" -e "s|@WEXTRA@|$$5|" -e "s|@XGATE@|$$gate|" benches/load_width.spice > $$deck; \
	    ngspice -b $$deck > $$deck.log 2>&1 || { echo "load-width: ngspice failed on $$deck" >&2; exit 1; }; \
	    echo "$$1 $$2 V $$3 C extra $$4 w=$$5: $$(grep -E '^(a0|vbp_v|ring_pp_v|ring_growth) = ' $$deck.log | tr '\n' ' ')"; \
	  done; \
	done

tail-step:
	@mkdir -p build/tail_step
	@sed -e "s|@MODELS@|$$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice|" -e "s|@ROOT@|$$PWD|" \
	    benches/tail_step.spice > build/tail_step/tail_step.spice
	@ngspice -b build/tail_step/tail_step.spice > build/tail_step/tail_step.log 2>&1 || \
	    { echo "tail-step: ngspice failed, see build/tail_step/tail_step.log" >&2; exit 1; }
	@grep -E '^(tail_before|tail_after|t_settle_ns) ' build/tail_step/tail_step.log
