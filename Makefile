# elmtaper

CELLS := input_termination core output_buffer cmfb bias diode_rail
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PCELLS := build/layout/pcells/done
# runs at once in make crossings and make grid, each on one core
JOBS ?= 4
BENCHES := $(shell sed -n '/^\[\[bench\]\]/,/^name/s/^name = "\(.*\)"/\1/p' signoff/elmtaper.toml)

.PHONY: all netlist model layout ties picture test unit-test signoff density crossings grid noise-contributions follower-attempts tail-study offset-contributions eye eye-transistors datasheet clean

# Print a row that misses at typical and go on, since signoff/pending lists it.
# Stop on a run that gives no value.
all: netlist layout model
	@test -n "$(BENCHES)" || { echo "no benches in signoff/elmtaper.toml"; exit 1; }
	for bench in $(BENCHES); do \
		signoff sim signoff/elmtaper.toml $$bench --corner typical --samples 0; status=$$?; \
		table=build/signoff/elmtaper.sim.$$bench/spec/table.md; \
		cat $$table || exit 1; \
		if [ $$status -ne 0 ]; then \
			grep -q '| missed' $$table && ! grep -q 'not measured' $$table || { echo "$$bench gave no value at typical"; exit 1; }; \
			echo "$$bench misses a row at typical, see signoff/pending"; \
		fi; \
	done

netlist: $(NETLISTS) benches/meas/vce.inc

build/xschem/%.spice: xschem/%.sch xschem/%.sym scripts/netlist.tcl
	tclsh scripts/netlist.tcl $<

model: build/model/elmtaper.osdi

# Write beside the target and rename, so that a running ngspice keeps its copy
build/model/elmtaper.osdi: model/elmtaper.va
	mkdir -p build/model
	openvaf $< -o $@.new
	mv $@.new $@

layout: build/layout/core.gds

$(PCELLS): layout/pcells.py
	mkdir -p build/layout/pcells
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout OUT=build/layout/pcells klayout -zz -r layout/pcells.py
	touch $@

build/layout/core_ladder.gds build/layout/core_cascode.gds: build/layout/%.gds: layout/%.tcl $(PCELLS)
	rm -f $@
	$(MAGIC) $< > build/layout/$*.log 2>&1
	test -s $@ || { echo "magic wrote no $@, see build/layout/$*.log"; exit 1; }

build/layout/core.gds: layout/core.tcl build/layout/core_ladder.gds build/layout/core_cascode.gds
	rm -f $@
	$(MAGIC) $< > build/layout/core.log 2>&1
	test -s $@ || { echo "magic wrote no $@, see build/layout/core.log"; exit 1; }

# Largest distance from the core's N+ Activ to a substrate tie (LU.b, every part)
ties: build/layout/core.gds
	klayout -zz -r layout/tie_distance.py

picture: build/layout/core.gds
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/render.py

test: netlist layout unit-test ties signoff

unit-test:
	tclsh tests/run_meas.tcl
	tclsh tests/density/parse.tcl
	tclsh tests/run_fit.tcl
	tclsh tests/run_probe.tcl
	tclsh tests/run_eye.tcl
	tclsh tests/run_ties.tcl

signoff: netlist layout model
	cat signoff/pending
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

benches/meas/vce.inc: scripts/vce_list.tcl
	tclsh scripts/vce_list.tcl

density:
	tclsh studies/density/sweep.tcl build/density

crossings: netlist layout model
	tclsh studies/crossings/run.tcl studies/crossings/crossings.toml build/crossings $(JOBS)

grid: netlist layout model
	tclsh studies/crossings/run.tcl studies/grid/grid.toml build/grid $(JOBS)

noise-contributions: netlist
	tclsh studies/noise/contributions.tcl build/noise

follower-attempts: netlist layout
	tclsh studies/follower/attempts.tcl build/follower $(JOBS)

tail-study: netlist
	tclsh studies/tail/study.tcl build/tail

offset-contributions: netlist
	tclsh studies/offset/contributions.tcl build/offset

eye: netlist layout model
	tclsh studies/eye/eye.tcl

eye-transistors: netlist layout model
	tclsh studies/eye/eye.tcl transistors

datasheet: netlist layout picture
	tclsh studies/datasheet/plots.tcl
	tclsh studies/datasheet/table.tcl

clean:
	rm -rf build
