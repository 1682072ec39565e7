CELLS := lna_core lna_core_loop cal_core lna lna_fb subtractor sub_fb cal_ota cal_hold trim_gm array_bias bias_ref zone_bias
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/cells/%.spice)
SEQ_VVP := build/rtl/heron_seq.vvp
MODEL_OSDI := build/model/heron_readout.osdi
SIM := build/signoff/heron.sim
RUNS := doc/runs

.PHONY: tools all netlists rtl model readout test tcltest signoff runs crossings loop-mismatch records layout layout-png budget datasheet-plots

all: netlists rtl layout model

# TOOLS
# gnuplot is the one Debian package that the kit image lacks; the rest must be
# on the machine already, and a missing one stops the build before any run.
TOOLS := xschem ngspice iverilog vvp openvaf yosys openroad tclsh gnuplot magic netgen klayout signoff rsync patch
tools:
	@command -v gnuplot >/dev/null 2>&1 || { apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq gnuplot-nox >/dev/null; }
	@status=0; for tool in $(TOOLS); do command -v $$tool >/dev/null 2>&1 || { echo "missing tool: $$tool"; status=1; }; done; \
	echo 'package require tcltest' | tclsh >/dev/null 2>&1 || { echo "missing tool: tcltest"; status=1; }; \
	[ -f /usr/local/lib/ngspice/ivlng.so ] || { echo "missing tool: ngspice's ivlng.so for d_cosim"; status=1; }; \
	[ -n "$(PDK_ROOT)" ] && [ -d "$(PDK_ROOT)/sky130A" ] || { echo "missing kit: PDK_ROOT/sky130A"; status=1; }; \
	[ -n "$(FLOW_HOME)" ] && [ -f "$(FLOW_HOME)/Makefile" ] || { echo "missing tool: the OpenROAD flow scripts in FLOW_HOME"; status=1; }; \
	exit $$status

netlists: $(NETLISTS)

rtl: $(SEQ_VVP)

model: $(MODEL_OSDI)

# NETLISTS
# undo kept in memory so that parallel xschem runs do not collide; cells/ holds
# the symbols of the leaves that lna_core places
build/cells/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :[pwd]/cells' -o $(@D) $< >/dev/null
	@grep -q '^\.subckt $*' $@

# SEQUENCER FOR d_cosim
$(SEQ_VVP): rtl/heron_seq.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

# VERILOG-A MODEL
$(MODEL_OSDI): model/heron_readout.va
	@mkdir -p $(@D)
	openvaf $< -o $@

# LAYOUT
# Magic carries on past a script error, so the GDS is removed first and must
# come back.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_GDS := build/layout/lna_core.gds

layout:
	@mkdir -p build/layout
	@rm -f $(LAYOUT_GDS)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/lna_core.tcl </dev/null >build/layout/lna_core.log 2>&1
	@test -s $(LAYOUT_GDS) || { tail -20 build/layout/lna_core.log; exit 1; }
	@rm -f build/layout/lna_core_loop.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/lna_core_loop.tcl </dev/null >build/layout/lna_core_loop.log 2>&1
	@test -s build/layout/lna_core_loop.gds || { tail -20 build/layout/lna_core_loop.log; exit 1; }
	@rm -f build/layout/cal_core.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/cal_core.tcl </dev/null >build/layout/cal_core.log 2>&1
	@test -s build/layout/cal_core.gds || { tail -20 build/layout/cal_core.log; exit 1; }

layout-png: layout
	$(PYTHON_EXE) scripts/layout_png.py $(LAYOUT_GDS) doc/img/lna_core_layout.png
	$(PYTHON_EXE) scripts/layout_png.py build/layout/cal_core.gds doc/img/cal_core_layout.png

# MAIN JOB
readout: tools all
	signoff sim signoff/heron.toml readout --corner tt
	tclsh scripts/plot_readout.tcl $(SIM).readout/spec/readout/tt/readout_out.txt build/plots/readout_tt.png

# SEQUENCER THROUGH THE STOCK FLOW
.PHONY: flow
flow:
	tclsh scripts/flow.tcl

# TESTS
tcltest:
	tclsh tests/all.tcl

# Matched groups of every drawn core, from Magic's flat extraction of its GDS
.PHONY: centroid
centroid: layout
	tclsh scripts/centroid.tcl

# Coupling and junctions of cal_core's hold nodes, from its flat extraction
.PHONY: symmetry
symmetry: layout
	tclsh scripts/symmetry.tcl

# The configurations run side by side, each into its own log, printed whole
# once all have ended, then the CPU time of each bench.
signoff: all
	@mkdir -p build/logs; pids=""; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		signoff run $$config >build/logs/signoff_$$name.log 2>&1 & pids="$$pids $$!:$$name"; \
	done; \
	status=0; for entry in $$pids; do \
		pid=$${entry%%:*}; name=$${entry#*:}; \
		wait $$pid || status=1; \
		echo "==== signoff run signoff/$$name.toml"; cat build/logs/signoff_$$name.log; \
	done; \
	tclsh scripts/bench_cpu.tcl $(CONFIGS:signoff/%.toml=build/signoff/%) || status=1; \
	exit $$status

# Nets of the hand-written levels with one connection
.PHONY: netlist-check
netlist-check:
	tclsh scripts/netlist_check.tcl

test: tools all tcltest netlist-check centroid symmetry signoff
	@echo "signoff/pending:"
	@cat signoff/pending

# RECORDED RUNS
# Design-review runs too long for CI; output, failures too, goes to doc/runs.
runs: all
	@mkdir -p $(RUNS)
	tclsh scripts/record.tcl $(RUNS)

# Each block's shortest bench at the crossings of the specification's ranges
crossings: all
	tclsh scripts/record.tcl $(RUNS) crossings

# lna_loop, sub_loop and cal_loop with 20 mismatch seeds at the three corners
loop-mismatch: all
	tclsh scripts/record.tcl $(RUNS) loop_mismatch

# Long records of the model with heron_seq at fast_hot, one after another,
# about 120 minutes of CPU in all, on the parameters that the model bench
# measures at fast_hot; then the full CAL from a far start on transistors,
# on the kit header and cells of that model bench run
FAST_HOT_PARAMS := build/runs/model_fast_hot/spec/model/fast_hot/model_params.spice
FAST_HOT_HEADER := build/runs/model_fast_hot/spec/model/fast_hot/corner.spice
records: all
	signoff sim signoff/heron.toml model --corner fast_hot --out build/runs/model_fast_hot
	tclsh scripts/model_records.tcl $(RUNS) --params $(FAST_HOT_PARAMS) --plot doc/img/model_record_fast_hot.png
	tclsh scripts/record.tcl $(RUNS) far_start --header $(FAST_HOT_HEADER)

# ERROR BUDGET
# Netlist variants of the top cell: each block on a supply of its own, and in
# the masked one its mismatch behind a switch too. A block is an instance of a
# cell that the netlists leave to signoff, so a drawn core stays whole and is
# simulated from its extraction, as in the psrr bench. budget.tcl fails if its
# rejection misses the psrr bench's by more than 1 dB at a corner or seed.
VARIANTS := build/netlist/heron_readout_split.spice build/netlist/heron_readout_masked.spice
build/netlist/heron_readout_%.spice: netlist/heron_readout.spice netlist/heron_zone.spice netlist/shared_core.spice scripts/variant_netlist.tcl
	tclsh scripts/variant_netlist.tcl $* $@

budget: all $(VARIANTS)
	tclsh scripts/record.tcl $(RUNS) budget
	signoff sim signoff/heron.toml psrr --corner tt,slow_cold,fast_hot --samples 20 --out build/runs/psrr
	tclsh scripts/budget.tcl build/runs $(RUNS)/budget.md

# DATASHEET CURVES
# gain, noise, rejection and calibration at the three corners
datasheet-plots: all
	signoff sim signoff/heron.toml gain noise psrr calibrate --corner tt,slow_cold,fast_hot --samples 0 --out build/plots/sim
	tclsh scripts/plot_datasheet.tcl build/plots/sim doc/img
