# Microphone front end

SHELL := /bin/bash
CONFIG := signoff/mic_frontend.toml
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))
BENCH ?= converter
CORNER ?= tt

.PHONY: all netlists layout pictures schematics bench typical long tests loop model signoff clean

all: netlists

# Netlist the leaf schematics
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	@rm -f $@
	cd xschem && xschem -n -s -q -x --rcfile ./xschemrc --tcl 'set undo_type memory' -o ../build/xschem -N $*.spice $*.sch > ../build/xschem/$*.log 2>&1 || { echo "xschem failed on $*"; cat ../build/xschem/$*.log; exit 1; }
	@test -s $@ || { echo "xschem wrote no netlist for $*"; cat ../build/xschem/$*.log; exit 1; }
	@if grep -nE '(^|\s)net[0-9]+(\s|$$)' $@; then echo "$*: a pin is left on an unnamed net"; rm -f $@; exit 1; fi

# Draw the core cells in Magic, one Tcl script a cell
DRAWN := $(patsubst layout/%.tcl,%,$(wildcard layout/*.tcl))
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(patsubst %,build/gds/%.gds,$(DRAWN)) $(patsubst %,build/merged/%.spice,$(DRAWN))

# Draw the core cells' PNGs for the datasheet
pictures: layout
	$(PYTHON_EXE) doc/layout_png.py build/gds doc

# Render the leaf schematics into PNGs for the datasheet
DRAWN_SCHEMATICS := comparator prefb decap outdrv int2_sc ota int1_sc a1 clkgen g1

schematics:
	python3 doc/schematic_png.py doc $(DRAWN_SCHEMATICS)

build/gds/%.gds: layout/%.tcl
	@mkdir -p build/gds
	@rm -f $@
	cd build/gds && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl < /dev/null > $*.log 2>&1 || { echo "magic failed on $*"; cat $*.log; exit 1; }
	@test -s $@ || { echo "magic wrote no GDS for $*"; cat build/gds/$*.log; exit 1; }

# Extract each drawn cell flat in Magic and merge its parallel fingers, for the benches
build/merged/%.spice: build/gds/%.gds build/xschem/%.spice extract/flat.tcl extract/merge_parallel.py
	@mkdir -p build/merged
	@rm -f $@
	cd build/merged && CELL=$* GDS=../gds/$*.gds OUT=$*.flat.spice magic -dnull -noconsole -rcfile $(MAGICRC) ../../extract/flat.tcl < /dev/null > $*.log 2>&1 || { echo "extraction failed on $*"; cat $*.log; exit 1; }
	@test -s build/merged/$*.flat.spice || { echo "magic wrote no netlist for $*"; cat build/merged/$*.log; exit 1; }
	python3 extract/merge_parallel.py $* build/merged/$*.flat.spice build/xschem/$*.spice $@

# Run one bench at one corner
bench: netlists layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Run the whole circuit at typical
typical: netlists layout
	signoff sim $(CONFIG) converter --corner tt

# Run 4400 cycles of the whole circuit at typical for its SNDR, and the model on the same
# stimulus over several noise seeds, outside CI (hours)
long: netlists layout
	signoff sim benches/converter_long.toml converter_long model_long --corner tt --out build/signoff/long -j 1

.PHONY: mim

# Extract single MIM units as the sign-off extracts a drawn cell and fit them
# against the kit's MIM card, then again with the cap plane moved between
# metal3 and metal4 in a copy of the tech file. The configuration borrows
# int1_sc's corners.
mim:
	@rm -rf build/mim && mkdir -p build/mim/gds
	cd build/mim/gds && magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/mim/units.tcl < /dev/null > units.log 2>&1 || { echo "magic failed on the MIM units"; cat units.log; exit 1; }
	{ printf 'kind = "analog"\nkit = "sky130"\n\n[library]\ncells = [%s]\n' "$$(sed 's/.*/"&"/' build/mim/gds/cells.txt | paste -sd, -)"; \
	  printf 'layout = "build/mim/gds/{cell}.gds"\nschematic = "build/mim/gds/{cell}.spice"\n\n'; \
	  sed -n '/^\[\[corner\]\]/,/^\[\[bench\]\]/p' signoff/int1_sc.toml | sed '$$d'; } > build/mim/units.toml
	signoff extract build/mim/units.toml --to build/mim/ext --out build/mim/log -j 1
	python3 layout/mim_fit.py build/mim/ext | tee build/mim/fit.md
	@mkdir -p build/mim/shield
	cd build/mim/shield && magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/mim/shield.tcl < /dev/null > shield.log 2>&1 || { echo "magic failed on the shielded extraction"; cat shield.log; exit 1; }
	python3 layout/mim_fit.py build/mim/shield | tee build/mim/shield.md

.PHONY: decimator flow

# Lint the decimator and run its testbench around the model in Icarus
decimator:
	verilator --lint-only -Wall rtl/decimator.sv
	tb/decimator.sh

# Take the decimator through the stock flow at the slow and fast corners
flow:
	flow/decimator_flow.sh

tests:
	python3 -m pytest -q tests

loop:
	python3 model/loop.py

# Run the model bench at one corner and keep the parameters that it extracted.
# A missed row makes signoff exit 1, which must not stop the copy; a failed block
# run leaves no params.txt, which stops it.
model: netlists layout
	-signoff sim $(CONFIG) model --corner $(CORNER) -j 1 --out build/signoff/model-$(CORNER)
	cp build/signoff/model-$(CORNER)/spec/model/$(CORNER)/params.txt model/params_$(CORNER).txt

signoff: netlists layout
	signoff run $(CONFIG)

clean:
	rm -rf build
