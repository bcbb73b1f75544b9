PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc

.PHONY: all layout test signoff clean

all: layout

layout: build/layout/cgm_bias.gds

build/layout/cgm_bias.gds: layout/cgm_bias.tcl
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/cgm_bias.tcl < /dev/null

test:
	tclsh tests/run.tcl

signoff: all
	signoff run signoff/vdiba_osc.toml

clean:
	rm -rf build
