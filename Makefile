# hapuf: `make` builds the library, `make check` signs it off and runs the tests.

SHELL := /bin/bash
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
# Every cell of gen/cells.tcl
CELLS := $(shell tclsh gen/cells.tcl names)
ifeq ($(strip $(CELLS)),)
$(error gen/cells.tcl gave no cell names)
endif
# Kit cells that the energy bench sets beside ours, and the clock buffer and
# data path of the setup and hold bench
KIT_CELLS := sky130_fd_sc_hd__dfxtp_1 sky130_fd_sc_hd__clkbuf_4 \
	sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__buf_1 sky130_fd_sc_hd__mux2_1
# The tests run in a virtual environment of their own, so that `make check`
# needs no pytest on the machine.
VENV := build/venv
PYTEST_VERSION := 8.3.4

.PHONY: all cells texts extract char views block block-sim block-sta signoff puf-misses puf-stack test check clean

all: cells texts extract char

# Layout, LEF and CDL of every cell
cells:
	@mkdir -p build/cells
	HAPUF_CELLS="$(CELLS)" HAPUF_OUT=build/cells magic -dnull -noconsole -rcfile $(MAGICRC) \
		gen/build.tcl > build/cells/magic.log 2>&1 || { tail -n 20 build/cells/magic.log; exit 1; }
	tclsh gen/cdl.tcl build/cdl $(CELLS)

# Committed texts that a generator writes: the capture and PUF benches' decks
# and the specification page
texts:
	@mkdir -p build/benches build/doc
	tclsh benches/capture_deck.tcl > build/benches/capture.sp
	tclsh benches/puf_deck.tcl > build/benches/puf.sp
	python3 doc/spec_table.py -o build/doc/spec.rst

# Netlists with parasitics that characterisation and benches simulate
extract: cells
	signoff extract signoff/hapuf.toml $(CELLS) $(KIT_CELLS)

# Vth' of the type-A driver's series devices, which sets vclk per corner,
# then Liberty and Verilog of every cell from its extracted netlist
char:
	@mkdir -p build/doc
	tclsh studies/vth.tcl -out build/vth -rst build/doc/vth.rst
	tclsh char/char.tcl -cells "$(CELLS)" -out build

# Committed views from the last `make cells char`; signoff's rebuilt check
# compares them with the ones it builds
views:
	@mkdir -p lib verilog lef cdl
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/
	cp build/cells/lef/*.lef lef/
	cp build/cdl/*.cdl cdl/
	cp build/benches/capture.sp build/benches/puf.sp benches/
	cp build/doc/spec.rst build/doc/vth.rst doc/

# Routed readout block: ORFS on sky130hd, every output under build/block
BLOCK_CORES ?= $(shell nproc)
# Extra ORFS variables, e.g. DETAILED_ROUTE_END_ITERATION=6 for a quick layout
BLOCK_FLOW_ARGS ?=
BLOCK_DIRS := WORK_HOME=$(CURDIR)/build/block RESULTS_DIR=$(CURDIR)/build/block/results \
	LOG_DIR=$(CURDIR)/build/block/logs REPORTS_DIR=$(CURDIR)/build/block/reports \
	OBJECTS_DIR=$(CURDIR)/build/block/objects

# The flow's own makefile stops under an inherited -j ("No rule to make target
# .../2_1_floorplan.sdc"); NUM_CORES sets its parallelism, so it runs -j1.
block: cells
	@test -f "$(FLOW_HOME)/Makefile" || { echo "block: FLOW_HOME ('$(FLOW_HOME)') is not OpenROAD-flow-scripts' flow folder"; exit 1; }
	@rm -rf build/block && mkdir -p build/block
	start=$$(date +%s); \
	$(MAKE) -j1 --no-print-directory -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/block/config.mk \
		$(BLOCK_DIRS) NUM_CORES=$(BLOCK_CORES) $(BLOCK_FLOW_ARGS) finish > build/block/flow.log 2>&1; rc=$$?; \
	echo "block: flow took $$(( $$(date +%s) - start )) s on $(BLOCK_CORES) cores, exit $$rc"; \
	if [ $$rc -ne 0 ]; then tail -n 30 build/block/flow.log; echo "block: ORFS failed, see build/block/flow.log"; exit 1; fi
	@test -s build/block/results/6_final.odb && test -s build/block/results/6_final.gds
	python3 block/reduced_swing_check.py build/block/results/6_final.v
	$(MAKE) --no-print-directory block-sim block-sta

KIT_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
BLOCK_CORNERS := tt_025C_1v80 ss_n40C_1v60 ss_100C_1v60
BLOCK_RESULTS ?= build/block/results

# Routed netlist shifting a known pattern through every stage
block-sim:
	iverilog -g2005 -DFUNCTIONAL -DUNIT_DELAY=#1 -o build/block/puf_readout_tb.vvp block/puf_readout_tb.v \
		$(BLOCK_RESULTS)/6_final.v verilog/*.v $(KIT_VERILOG)/primitives.v $(KIT_VERILOG)/sky130_fd_sc_hd.v
	vvp -n build/block/puf_readout_tb.vvp | tee build/block/sim.log
	@tail -n 2 build/block/sim.log | grep -q '^PASS'

# OpenSTA on the routed block at each corner, on the typical SPEF of the flow
block-sta:
	@rm -f build/block/sta.rpt
	@for corner in $(BLOCK_CORNERS); do \
		CORNER=$$corner RESULTS=$(BLOCK_RESULTS) sta -no_init -exit block/sta.tcl > build/block/sta_$$corner.log 2>&1 \
			|| { tail -n 5 build/block/sta_$$corner.log; exit 1; }; \
		grep "^$$corner:" build/block/sta_$$corner.log >> build/block/sta.rpt || exit 1; \
	done
	@cat build/block/sta.rpt

signoff:
	signoff run signoff/hapuf.toml

# The PUF bench's miss lists from the last signoff run, each instance whose
# DC prediction disagrees with its transient answer
puf-misses:
	@mkdir -p build/doc
	@lists=$$(find build/signoff/hapuf/spec -name puf_misses.txt 2>/dev/null | sort); \
	[ -n "$$lists" ] || { echo "puf-misses: no puf_misses.txt under build/signoff/hapuf/spec (run make signoff)"; exit 1; }; \
	{ echo "PUF bench miss lists of signoff run signoff/hapuf.toml at commit $$(git rev-parse --short HEAD 2>/dev/null || echo unknown), written by make puf-misses"; \
	  for list in $$lists; do echo "$${list#build/signoff/hapuf/spec/}:"; cat $$list; done; } > build/doc/puf_misses.txt
	@cat build/doc/puf_misses.txt

# The PUF bench on sapuf_1 as drawn and with the flop's NAND stacks, seeds
# 11 to 14 (doc/puf.rst); not part of make check
puf-stack: extract
	tclsh studies/puf_stack.tcl -out build/puf_stack

$(VENV)/.pytest-$(PYTEST_VERSION):
	rm -rf $(VENV)
	python3 -m venv $(VENV) || { echo "make: python3 -m venv failed (Debian needs python3-venv)"; exit 1; }
	$(VENV)/bin/python -m pip install -q --disable-pip-version-check pytest==$(PYTEST_VERSION)
	touch $@

test: $(VENV)/.pytest-$(PYTEST_VERSION)
	$(VENV)/bin/python -m pytest -q tests

# Each stage is timed so that CI shows where its budget goes. The stages of
# a group joined by commas run side by side, since neither reads what the
# other writes: the block uses the committed Liberty, and the tests start
# their own signoff runs in folders of their own. Characterisation keeps
# both cores busy, while the block's flow and pytest often leave one idle.
# Their output is kept under build/check and printed once the group ends.
CHECK_GROUPS := cells texts extract char,block signoff,test

check:
	@mkdir -p build/check
	@for group in $(CHECK_GROUPS); do \
		stages=$$(echo $$group | tr , ' '); pids=""; \
		for stage in $$stages; do \
			( start=$$(date +%s); \
			  $(MAKE) --no-print-directory $$stage > build/check/$$stage.out 2>&1; rc=$$?; \
			  echo "stage $$stage: $$(( $$(date +%s) - start )) s" >> build/check/$$stage.out; \
			  exit $$rc ) & pids="$$pids $$!"; \
		done; \
		rc=0; for pid in $$pids; do wait $$pid || rc=1; done; \
		for stage in $$stages; do cat build/check/$$stage.out; done; \
		[ $$rc -eq 0 ] || { echo "check: group $$group failed"; exit 1; }; \
	done

clean:
	rm -rf build
