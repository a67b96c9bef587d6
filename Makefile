# Thrumel build and test

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := sampler cdac comparator ramp tdc
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
LIMITS := $(wildcard signoff/*.limits.toml)

.PHONY: all netlists logic conversion crossings test unit signoff logic-test flow clean

all: netlists logic conversion

netlists: $(NETLISTS)

logic: build/logic/thrumel_ctrl.spice

# Netlist one leaf cell as a subcircuit
build/xschem/%.spice: design/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o build/xschem $<
	@test -s $@

# Synthesise the control logic and write it as a subcircuit of kit cells
STDCELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
CTRL_PORTS := CLK RST_N TEST VALID CMP DONE Q[23:0] SAMPLE LATCH_CLK DP[3:0] DN[3:0] FLIP PRE RUN START TDC_CLR DOUT_C[4:0] DOUT_F[4:0] DRDY

build/logic/thrumel_ctrl.spice: rtl/thrumel_ctrl.sv scripts/synth.tcl scripts/netlist_spice.tcl
	@mkdir -p build/logic
	SYNTH_OUT=build/logic/thrumel_ctrl TMPDIR=/tmp yosys -q -l build/logic/synth.log -c scripts/synth.tcl > /dev/null
	tclsh scripts/netlist_spice.tcl build/logic/thrumel_ctrl.json $(STDCELLS) thrumel_ctrl $@ "$(CTRL_PORTS)"

# A short whole-converter run at the typical corner on the schematic, as the range
# bench makes it: the trim search at 1.2 V and 27 C and three TEST conversions
# (0, -8 and +21 LSB). Each deck says when it starts and finishes, and the
# codes and figures follow. It exits 0 whatever the figures: `make test` judges them.
conversion: netlists logic
	@echo "conversion: range bench at tt (a few minutes on 8 cores)"
	@rm -rf build/conversion build/conversion.txt
	@log=build/conversion/spec/range/tt/command.log; \
	signoff sim benches/conversion.toml range --corner tt --out build/conversion > build/conversion.txt 2>&1 & pid=$$!; \
	while kill -0 $$pid 2>/dev/null && [ ! -f $$log ]; do sleep 1; done; \
	if [ -f $$log ]; then tail -n +1 -f --pid=$$pid $$log; fi; \
	wait $$pid || echo "conversion: signoff sim ended with a missed row or an error (see build/conversion.txt)"; \
	cat build/conversion.txt

# Each block's shortest bench at the crossings of benches/crossings.toml, run by hand and
# not by CI (CI runs the configurations in signoff/ only); the figures are recorded in README.
CROSSINGS := ss_low_cold ff_low_hot ss_passives_bcs ff_passives_wcs
CROSSING_BENCHES := sampler comparator ramp stability startup tdc

crossings: netlists
	@set -e; for corner in $(CROSSINGS); do \
	  signoff sim benches/crossings.toml $(CROSSING_BENCHES) -j 2 --corner $$corner --out build/crossings/$$corner; \
	done

unit:
	tclsh scripts/tests/all.tcl

logic-test:
	tclsh tests/logic/run_bench.tcl
	tclsh tests/logic/run_reset.tcl

flow: logic
	tclsh flow/run.tcl

signoff: netlists logic
	@set -e; for config in $(filter-out $(LIMITS),$(CONFIGS)); do signoff run $$config; done

test: unit signoff

clean:
	rm -rf build
