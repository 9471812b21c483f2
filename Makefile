# igltrimdac build and checks

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
SCH      := $(wildcard sch/*.sch)
NETLISTS := $(patsubst sch/%.sch,build/sch/%.spice,$(SCH))
CONFIG   := signoff/igltrimdac.toml
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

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

# DC benches' bodies: control lines, trim search and control section, from one generator
DC_BODIES := $(patsubst %,build/bench/%_body.inc,dc fsvout leak)
all: $(DC_BODIES)

build/bench/%_body.inc: benches/dc_fixture.tcl
	@mkdir -p build/bench
	tclsh benches/dc_fixture.tcl $* $@

test:
	tclsh tests/all.tcl

# the main job: calibration and full scale of the whole circuit at the typical corner
whole: all
	signoff sim $(CONFIG) whole --corner typical

# every configuration, each to its own verdict; a failed one fails the target once all have run
signoff: all
	@failed=0; for config in $(CONFIGS); do signoff run $$config || failed=1; done; exit $$failed

check: all test signoff

# coarse array layout, its LVS schematic (the array level over the cell's netlist) and the strap variant
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout
all: layout
layout: build/layout/igl_coarse_array.gds build/layout/igl_coarse_array.spice build/layout/igl_coarse_array_straps.spice \
  build/layout/igl_coarse_array.pex.spice

build/layout/igl_coarse_array.gds build/layout/igl_coarse_array_straps.txt &: layout/igl_coarse_array.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/igl_coarse_array.tcl </dev/null
	@test -s build/layout/igl_coarse_array.gds || { echo "magic wrote no GDS"; exit 1; }

build/layout/igl_coarse_array.spice: build/sch/igl_coarse_cell.spice spice/igl_coarse_array.spice
	@mkdir -p build/layout
	cat $^ > $@

# the simulated view: Magic's capacitance extraction with parallel fingers merged and the dummies dropped
build/layout/igl_coarse_array.pex.spice: layout/extract.tcl layout/pex_netlist.tcl build/layout/igl_coarse_array.gds \
  build/layout/igl_coarse_array.spice
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/extract.tcl </dev/null > build/layout/pex.log
	tclsh layout/pex_netlist.tcl build/layout/pex/merged.spice build/layout/igl_coarse_array.spice igl_coarse_array $@

build/layout/igl_coarse_array_straps.spice: layout/strap_netlist.tcl spice/igl_coarse_array.spice build/layout/igl_coarse_array_straps.txt \
  build/sch/igl_coarse_cell.spice
	tclsh layout/strap_netlist.tcl spice/igl_coarse_array.spice build/layout/igl_coarse_array_straps.txt $@.array
	cat build/sch/igl_coarse_cell.spice $@.array > $@

# Whole-circuit runs kept out of sign-off, one corner at a time (WHOLE_FLAGS=--schematic skips the drawn array)
.PHONY: whole-late-vddd whole-pin-held dc-straps dc-second-draw crossings
WHOLE_FLAGS ?=

# VDDA up 50 us before VDDD
whole-late-vddd: all
	signoff sim $(CONFIG) whole --corner typical --samples 0 -j 1 $(WHOLE_FLAGS) --at vddd_delay=50u \
	  --out build/signoff/whole-late-vddd

# pin held near 0.9 V through 1 kOhm in place of the 20 kOhm load
whole-pin-held: all
	signoff sim $(CONFIG) whole --corner slow,fast --samples 0 -j 1 $(WHOLE_FLAGS) --at r_load=1k --at v_load=0.9 \
	  --out build/signoff/whole-pin-held

# dc at typical, seed 0, on the schematic array with the layout script's strap resistances, and without them
dc-straps: all
	signoff sim $(CONFIG) dc --corner typical --samples 2 --seed 0 -j 1 --schematic \
	  -D array_schematic=build/layout/igl_coarse_array_straps.spice --out build/signoff/dc-straps
	signoff sim $(CONFIG) dc --corner typical --samples 2 --seed 0 -j 1 --schematic --out build/signoff/dc-no-straps

# dc over a second draw of 20 mismatch samples at each corner (seed 2), with the sign-off's settings
DRAW_JOBS ?= 8
dc-second-draw: all
	signoff sim $(CONFIG) dc --corner typical,slow,fast --samples 20 --seed 2 -j $(DRAW_JOBS) \
	  --out build/signoff/dc-second-draw

# Crossings of the operating ranges, once, outside CI: every block bench at each crossing corner, and dc where the
# summing diode has its least headroom and where the bias runs against the process
CROSSINGS := slow,ff_hot_low_supply,ss_fast_passives,ff_slow_passives,ff_low_bias,ss_high_bias,ss_hot_high_bias,sf_cold
CROSSING_JOBS ?= 3
crossings: all
	signoff sim benches/crossings.toml stab_oa1 stab_oa2 stab_oa3 comp blk_ls blk_outsw vddd_off trim_array \
	  --corner $(CROSSINGS) --samples 0 -j $(CROSSING_JOBS) --out build/signoff/crossings-blocks
	signoff sim benches/crossings.toml dc --corner ss_hot_high_bias,ff_low_bias,ss_high_bias --samples 2 --seed 0 -j $(CROSSING_JOBS) \
	  --out build/signoff/crossings-dc

clean:
	rm -rf build
