# ==============================================================================
# Makefile  Build, simulation and sign-off targets of tanrx5
# ==============================================================================

SHELL   := /bin/bash
PYTHON  ?= python3
SHIFT   ?= 0
CORNER  ?= tt
CONFIG  := signoff/tanrx5.toml
KIT_CELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
RTL     := rtl/cal_search.sv
PORTS   := clk=clk en=en cmp=cmp force=force_code fcode0=fcode[0] fcode1=fcode[1] \
           fcode2=fcode[2] fcode3=fcode[3] b0=b[0] b1=b[1] b2=b[2] b3=b[3] sel=sel \
           trk=trk det_en=det_en busy=busy vddl gnd
WAKE_RUN = build/signoff/tanrx5.sim.wake/spec/wake
CORE    := lna bank mixer
PYTHON_KIT ?= $(or $(PYTHON_EXE),python3)

.PHONY: all typ cal core crossings test pytest logic-test signoff clean

all: build/cosim/cal_search_cosim.so build/logic/cal_logic_gates.spice $(CORE:%=build/layout/%.gds)

# ---- drawn core ----------------------------------------------------------------------
build/layout/%.gds: layout/core.py layout/%.py
	$(PYTHON_KIT) layout/core.py $*
	test -s $@

# Draws the core, runs DRC, LVS and extraction of each cell with its own row,
# then runs the LNA bench on the extracted core at tt.
core: all
	for cell in $(CORE); do signoff run signoff/$$cell.toml || exit 1; done
	signoff sim $(CONFIG) lna --corner $(CORNER) --out build/signoff/tanrx5.sim.lna

# ---- logic ---------------------------------------------------------------------
# vlnggen builds in the current folder, so it runs inside build/cosim.
build/cosim/cal_search_cosim.so: rtl/cal_search_cosim.v $(RTL)
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen ../../rtl/cal_search_cosim.v ../../$(RTL) > vlnggen.log 2>&1 \
		|| { tail -20 vlnggen.log; exit 1; }
	test -s $@

build/logic/cal_search.json: $(RTL) flow/synth.tcl
	mkdir -p build/logic
	TMPDIR=/tmp yosys -q -l build/logic/synth.log -c flow/synth.tcl

build/logic/cal_logic_gates.spice: build/logic/cal_search.json flow/spice_netlist.py
	$(PYTHON) flow/spice_netlist.py $< $(KIT_CELLS) cal_logic "$(PORTS)" $@

# ---- daily runs ------------------------------------------------------------------
# signoff sim exits non-zero while any row of the run is missed. The figures
# are read from the run folder, and the extractor fails on a missing run.
# The wake rows ask for other conditions too (en dropped, a beating signal, a
# late en, 85 C, the sweep alone); setting every one of them leaves the single
# typical run.
TYPICAL = --at en_drop=0 --at rf_beat=0 --at rf_phase=180 --at en_late=0 --at sweep_only=0 --at temp=27

typ: all
	signoff sim $(CONFIG) wake --corner tt --samples 0 --at shift=0 $(TYPICAL) --out build/signoff/tanrx5.sim.wake || true
	@set -o pipefail; $(PYTHON) -m tanrx5.wake $$(ls -d $(WAKE_RUN)/tt* | head -n 1) | grep -E '^(code|if_dbm|gain_db) =|^Error'

cal: all
	signoff sim $(CONFIG) wake --corner $(CORNER) --samples 0 --at shift=$(SHIFT) $(TYPICAL) --out build/signoff/tanrx5.sim.wake || true
	@$(PYTHON) -m tanrx5.wake $$(ls -d $(WAKE_RUN)/$(CORNER)* | head -n 1) --detail

# ---- crossings ------------------------------------------------------------------------
# Each block's bench at the crossings of the specified ranges, outside CI. A bench
# that misses a limit there is recorded, so this target does not stop on it.
CROSS_CONFIG  := crossings/crossings.toml
CROSS_BENCHES := bank mixer lna startup stability detector
CROSS_CORNERS := ss_cold_high ff_hot_low ss_passives_fast ff_passives_slow

crossings: all
	mkdir -p build/crossings
	for bench in $(CROSS_BENCHES); do for corner in $(CROSS_CORNERS); do \
		signoff sim $(CROSS_CONFIG) $$bench --corner $$corner --out build/crossings/$$bench.$$corner \
			> build/crossings/$$bench.$$corner.log 2>&1; \
		head -n 1 build/crossings/$$bench.$$corner.log; \
	done; done | tee build/crossings/summary.txt

# ---- worst mismatch sample ------------------------------------------------------
# signoff cannot run one chosen sample, so the wake deck is run here, outside CI,
# at the seed of the detector's worst sample at each corner and at both shifts.
# A mismatch run already in its folder is read, not repeated.
WORST_CORNERS := ss_hot ff_cold
WORST_RUN     ?= build/signoff/tanrx5.sim.detector_mismatch

.PHONY: worst-sample
worst-sample: all
	mkdir -p $(dir $(WORST_RUN)) build/worst_sample
	for corner in $(WORST_CORNERS); do \
		test -d $(WORST_RUN).$$corner/spec/detector_mismatch || \
		signoff sim $(CONFIG) detector_mismatch --corner $$corner --samples 30 -j 2 \
			--out $(WORST_RUN).$$corner > $(WORST_RUN).$$corner.log 2>&1 || true; \
	done
	set -o pipefail; $(PYTHON) -m tanrx5.worst_sample $(WORST_CORNERS:%=$(WORST_RUN).%) --out build/worst_sample \
		| tee build/worst_sample/summary.txt

# ---- tests -------------------------------------------------------------------------
pytest:
	$(PYTHON) -m pytest -q tests

logic-test:
	mkdir -p build/logic
	iverilog -g2012 -o build/logic/tb_cal_search tests/logic/tb_cal_search.sv $(RTL)
	vvp -n build/logic/tb_cal_search | tee build/logic/tb_cal_search.log
	grep -q '^failures = 0$$' build/logic/tb_cal_search.log

signoff: all
	for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue ;; esac; \
		signoff run $$config || exit 1; \
	done

test: pytest logic-test signoff

clean:
	rm -rf build
