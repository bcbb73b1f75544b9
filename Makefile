PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
export PDK_ROOT PDK
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc

.PHONY: all layout gmid test signoff clean

all: layout gmid

layout: build/layout/cgm_bias.gds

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

test: gmid
	tclsh tests/run.tcl

signoff: all
	signoff run signoff/vdiba_osc.toml

clean:
	rm -rf build
