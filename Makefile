CELLS := lna lna_fb subtractor sub_fb cal_ota cal_hold trim_gm array_bias bias_gen
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/cells/%.spice)
SEQ_VVP := build/rtl/heron_seq.vvp
SIM := build/signoff/heron.sim
RUNS := doc/runs

.PHONY: all netlists rtl readout test tcltest signoff runs

all: netlists rtl

netlists: $(NETLISTS)

rtl: $(SEQ_VVP)

# NETLISTS
# undo kept in memory so that parallel xschem runs do not collide
build/cells/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) $< >/dev/null
	@grep -q '^\.subckt $*' $@

# SEQUENCER FOR d_cosim
$(SEQ_VVP): rtl/heron_seq.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

# MAIN JOB
readout: all
	signoff sim signoff/heron.toml readout --corner tt
	tclsh scripts/plot_readout.tcl $(SIM).readout/spec/readout/tt/readout_out.txt build/plots/readout_tt.png

# TESTS
tcltest:
	tclsh tests/all.tcl

signoff: all
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

test: all tcltest signoff
	@echo "signoff/pending:"
	@cat signoff/pending

# RECORDED RUNS
# Design-review runs too long for CI; output, failures too, goes to doc/runs.
runs: all
	@mkdir -p $(RUNS)
	tclsh scripts/record.tcl $(RUNS)
