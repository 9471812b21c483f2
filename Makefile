# igltrimdac build and checks

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
SCH      := $(wildcard sch/*.sch)
NETLISTS := $(patsubst sch/%.sch,build/sch/%.spice,$(SCH))
CONFIG   := signoff/igltrimdac.toml

.PHONY: all netlists test whole signoff check clean

all: netlists cosim

include rtl/rtl.mk

netlists: $(NETLISTS)

# xschem needs a writable settings folder, and a memory undo store when several run at once
build/sch/%.spice: sch/%.sch
	@mkdir -p build/sch $(HOME)/.xschem
	PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o build/sch $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

test:
	tclsh tests/all.tcl

# the main job: calibration and full scale of the whole circuit at the typical corner
whole: all
	signoff sim $(CONFIG) whole --corner typical

signoff: all
	signoff run $(CONFIG)

check: all test signoff

clean:
	rm -rf build
