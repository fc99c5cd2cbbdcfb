# elmtaper

CELLS := input_termination core output_buffer cmfb bias diode_rail
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := $(shell sed -n '/^\[\[bench\]\]/,/^name/s/^name = "\(.*\)"/\1/p' signoff/elmtaper.toml)

.PHONY: all netlist test unit-test signoff density crossings noise-contributions tail-study offset-contributions clean

all: netlist
	@test -n "$(BENCHES)" || { echo "no benches in signoff/elmtaper.toml"; exit 1; }
	for bench in $(BENCHES); do \
		signoff sim signoff/elmtaper.toml $$bench --corner typical --samples 0 || exit 1; \
		cat build/signoff/elmtaper.sim.$$bench/spec/table.md || exit 1; \
	done

netlist: $(NETLISTS) benches/meas/vce.inc

build/xschem/%.spice: xschem/%.sch xschem/%.sym scripts/netlist.tcl
	tclsh scripts/netlist.tcl $<

test: netlist unit-test signoff

unit-test:
	tclsh tests/run_meas.tcl
	tclsh tests/density/parse.tcl

signoff: netlist
	cat signoff/pending
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

benches/meas/vce.inc: scripts/vce_list.tcl
	tclsh scripts/vce_list.tcl

density:
	tclsh studies/density/sweep.tcl build/density

crossings: netlist
	tclsh studies/crossings/run.tcl

noise-contributions: netlist
	tclsh studies/noise/contributions.tcl build/noise

tail-study: netlist
	tclsh studies/tail/study.tcl build/tail

offset-contributions: netlist
	tclsh studies/offset/contributions.tcl build/offset

clean:
	rm -rf build
