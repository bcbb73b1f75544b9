PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
export PDK_ROOT PDK
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc

.PHONY: all layout gmid size doc install-size test signoff clean

all: layout gmid size doc

layout: build/layout/cgm_bias.gds cells

# Leaf cells: every combination of the unit library, drawn into build/layout/cells. Their
# schematics and sign-off entries are generated beside the committed ones, which signoff's
# rebuilt check holds to these.
CELL_SOURCES := layout/cells/plan.tcl layout/cells/draw.tcl layout/cells/build.tcl \
	design/units.tcl design/passive_units.tcl design/vdiba_osc.size

.PHONY: cells
cells: build/layout/cells/cells.txt build/netlist/cells/leaf_cells.spice

build/layout/cells/cells.txt: $(CELL_SOURCES)
	rm -rf build/layout/cells
	mkdir -p build/layout/cells
	cd build/layout/cells && magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/cells/build.tcl \
		< /dev/null > magic.log 2>&1 || { tail -n 40 magic.log; exit 1; }
	@grep -h "fallback" build/layout/cells/magic.log || true
	test -s build/layout/cells/cells.txt

build/netlist/cells/leaf_cells.spice: netlist/cells/generate.tcl $(CELL_SOURCES) lib/apasizer/netlist.tcl \
		lib/apasizer/leaf.tcl
	tclsh netlist/cells/generate.tcl --spice build/netlist/cells/leaf_cells.spice \
		--toml build/netlist/cells/leaf_cells.toml

build/layout/cgm_bias.gds: layout/cgm_bias.tcl
	mkdir -p build/layout
	rm -f build/layout/cgm_bias.gds build/layout/*.mag
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/cgm_bias.tcl \
		< /dev/null > magic.log 2>&1 || { tail -n 40 magic.log; exit 1; }
	test -s build/layout/cgm_bias.gds

gmid: build/gmid/done

build/gmid/done: bin/apasizer lib/apasizer/gmid.tcl lib/apasizer/ngspice.tcl design/units.tcl
	rm -f build/gmid/done
	bin/apasizer gmid --kit $(PDK)
	touch build/gmid/done

# The sizing is built into build/; install-size copies it over the committed files, which
# signoff's rebuilt check holds to the ones just built.
SIZING_SOURCES := bin/apasizer lib/apasizer/size.tcl lib/apasizer/fits.tcl lib/apasizer/regulator.tcl \
	lib/apasizer/transients.tcl lib/apasizer/equation.tcl lib/apasizer/netlist.tcl lib/apasizer/wave.tcl \
	lib/apasizer/ngspice.tcl lib/apasizer/headroom.tcl lib/apasizer/composite.tcl lib/apasizer/restc.tcl \
	lib/apasizer/crossings.tcl netlist/cgm_bias.spice \
	design/units.tcl design/passive_units.tcl signoff/vdiba_osc.limits.toml build/gmid/done

size: build/size/vdiba_osc.size build/netlist/vdiba_osc.spice

build/size/vdiba_osc.size: $(SIZING_SOURCES)
	bin/apasizer size --freq 10e6 --out build/size/vdiba_osc.size --report build/size/report.tcl

build/netlist/vdiba_osc.spice: build/size/vdiba_osc.size lib/apasizer/netlist.tcl lib/apasizer/composite.tcl
	mkdir -p build/netlist
	bin/apasizer netlist --size build/size/vdiba_osc.size --out build/netlist/vdiba_osc.spice

doc: build/size/vdiba_osc.size scripts/vdiba_report.tcl
	tclsh scripts/vdiba_report.tcl build/size/report.tcl doc/vdiba_osc.md

install-size: size
	cp build/size/vdiba_osc.size design/vdiba_osc.size
	cp build/netlist/vdiba_osc.spice netlist/vdiba_osc.spice

test: gmid size cells
	tclsh tests/run.tcl

# The crossing study runs outside CI. JOBS caps the parallel runs, every core when left empty.
CROSSINGS_NETLIST ?= netlist/vdiba_osc.spice

.PHONY: crossings
crossings:
	tclsh studies/crossings.tcl --netlist $(CROSSINGS_NETLIST) $(if $(JOBS),--jobs $(JOBS))

# The characterisation runs outside CI, on every core unless JOBS caps it. FORM picks the
# benches' short or full decks, RUNS the folder that holds the runs, SAMPLE_BENCHES the benches
# run at the mismatch samples.
CHARACTERISE_NETLIST ?= netlist/vdiba_osc.spice
FORM ?= short

.PHONY: characterise
characterise:
	tclsh studies/characterise.tcl --netlist $(CHARACTERISE_NETLIST) --form $(FORM) \
		$(if $(JOBS),--jobs $(JOBS)) $(if $(RUNS),--runs $(RUNS)) $(if $(RESUME),--resume $(RESUME)) \
		$(if $(SAMPLE_BENCHES),--sample-benches "$(SAMPLE_BENCHES)")

signoff: all
	signoff run signoff/vdiba_osc.toml

clean:
	rm -rf build
