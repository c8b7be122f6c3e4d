XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS := rgs_clkbuf rgs_bitcell rgs_footer rgs_rowdec rgs_predec rgs_precharge \
         rgs_write_driver rgs_sense_amp rgs_dout rgs_timing rgs_inreg
NETLISTS := $(CELLS:%=build/xschem/%.spice)
LAYOUTS := rgs_column rgs_footer
GDS := $(LAYOUTS:%=build/layout/%.gds)
VLNGGEN := $(dir $(shell command -v ngspice))../share/ngspice/scripts/vlnggen
COSIM := build/cosim/rgs_bist_cosim.so
CONTROLLER := build/bist_flow/flow/rgs_bist.spice

.PHONY: all netlists layouts merged cosim controller test signoff check macro sweep model-access clean

all: netlists layouts cosim controller

netlists: $(NETLISTS)

# a private HOME keeps parallel xschem runs from racing on ~/.xschem
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem build/home/.xschem
	HOME=$(CURDIR)/build/home xschem -n -s -q -x --tcl 'set top_is_subckt 1; set undo_type memory' \
	  --rcfile $(XSCHEMRC) -o build/xschem $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

# each script draws its cell in magic and writes build/layout/CELL.gds
layouts: $(GDS)

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< < /dev/null > $*.magic.log 2>&1 \
	  || { tail -20 $*.magic.log; exit 1; }
	@test -s $@ || { echo "magic wrote no layout for $<"; tail -20 build/layout/$*.magic.log; exit 1; }

# magic's extraction with its parallel fingers merged, the netlist that every bench simulates
merged: $(LAYOUTS:%=build/merged/%.spice)

# signoff extract refuses a configuration whose extracted file is not there yet, so it reads a copy without that key
build/merged/%.spice: build/layout/%.gds signoff/%.toml tools/merge_extracted.py
	@mkdir -p build/merged/config
	grep -v '^extracted = ' signoff/$*.toml > build/merged/config/$*.toml
	signoff extract build/merged/config/$*.toml $*
	python3 tools/merge_extracted.py build/extracted/$*.spice $@

# the controller verilated for d_cosim, which every deck that places rgs_macro loads; vlnggen names its library
# after the first .v argument, so for .sv sources it writes .so where it runs, and ngspice exits 0 when verilator
# fails, hence the test
cosim: $(COSIM)

$(COSIM): rtl/rgs_bist_cosim.sv rtl/rgs_bist.sv
	rm -rf build/cosim/vlnggen && mkdir -p build/cosim/vlnggen
	cd build/cosim/vlnggen && ngspice $(VLNGGEN) -- $(CURDIR)/rtl/rgs_bist_cosim.sv $(CURDIR)/rtl/rgs_bist.sv \
	  --top-module rgs_bist_cosim < /dev/null > ../vlnggen.log 2>&1
	@test -s build/cosim/vlnggen/.so || { tail -20 build/cosim/vlnggen.log; exit 1; }
	mv build/cosim/vlnggen/.so $@

# the controller through the kit's stock flow, routed and written as a SPICE subcircuit of kit cells, whose
# current the macro bench adds
controller: $(CONTROLLER)

$(CONTROLLER): rtl/rgs_bist.sv flow/config.mk flow/constraint.sdc flow/slack.tcl flow/netlist.tcl rgs/bist_flow.py \
               tools/verilog_to_spice.py
	@mkdir -p build/bist_flow
	python3 -m rgs.bist_flow > build/bist_flow/flow.log 2>&1 || { tail -20 build/bist_flow/flow.log; exit 1; }
	@test -s $@ || { echo "the flow wrote no $@"; exit 1; }

test: netlists
	python3 -m pytest -q tests

# every configuration in signoff/, whole; a run a core, as many as the free memory holds at 2.6 GB a run, since a
# whole-macro run holds 2.4 GB. signoff starts the runs in the order of the specification's rows, which puts the
# two co-simulations after the write bench's 205 runs, so CI's wall time is set by how soon those start; a run
# takes more CPU time among many (29% among six) than beside one other, but the whole finishes sooner
JOBS := $(shell n=$$(nproc); m=$$(awk '/^MemAvailable:/ { print int($$2 / 2600000) }' /proc/meminfo); \
          m=$${m:-1}; j=$$(( n < m ? n : m )); echo $$(( j < 1 ? 1 : j )))

signoff: netlists layouts merged cosim controller
	@set -e; for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
	  echo "== signoff run -j $(JOBS) $$config"; signoff run -j $(JOBS) $$config; done

check: test signoff

# the main job: the whole macro at the typical corner
macro: netlists layouts merged cosim controller
	signoff sim signoff/riegroundsram.toml macro --corner tt --samples 0

# the long mismatch sweep on the model at the typical corner, 100,000 samples a point, seed 1
sweep: netlists merged
	python3 -m rgs.sweep --corner tt --out build/sweep

# the model's read access over supply and temperature at typical process
model-access: netlists merged
	python3 -m rgs.model access-table --out build/model_access.csv

clean:
	rm -rf build
