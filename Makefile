# elmtaper

CELLS := input_termination core output_buffer cmfb bias diode_rail
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlist test unit-test signoff density clean

all: netlist
	tclsh scripts/typical.tcl

netlist: $(NETLISTS) benches/meas/vce.inc

build/xschem/%.spice: xschem/%.sch xschem/%.sym scripts/netlist.tcl
	tclsh scripts/netlist.tcl $<

test: netlist unit-test signoff

unit-test:
	tclsh tests/run_meas.tcl
	tclsh tests/density/parse.tcl

signoff: netlist
	tclsh scripts/signoff.tcl $(CONFIGS)

benches/meas/vce.inc: scripts/vce_list.tcl
	tclsh scripts/vce_list.tcl

density:
	tclsh studies/density/sweep.tcl build/density

clean:
	rm -rf build
