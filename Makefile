XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := rgs_bitcell rgs_footer rgs_rowdec rgs_predec rgs_precharge \
         rgs_write_driver rgs_sense_amp rgs_dout rgs_timing rgs_inreg
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists test signoff check macro clean

all: netlists

netlists: $(NETLISTS)

# a private HOME keeps parallel xschem runs from racing on ~/.xschem
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem build/home/.xschem
	HOME=$(CURDIR)/build/home xschem -n -s -q -x --tcl 'set top_is_subckt 1; set undo_type memory' \
	  --rcfile $(XSCHEMRC) -o build/xschem $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

test: netlists
	python3 -m pytest -q tests

# every configuration in signoff/, whole
signoff: netlists
	@set -e; for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
	  echo "== signoff run $$config"; signoff run $$config; done

check: test signoff

# the main job: the whole macro at the typical corner
macro: netlists
	signoff sim signoff/riegroundsram.toml macro --corner tt --samples 0

clean:
	rm -rf build
