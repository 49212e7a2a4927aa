# kumosc build
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
# Leaf cells are xschem schematics. The regular arrays (mirror, ring) are typed out from their
# device lists in cells/ by tools/cir2sch.py; the others are drawn in xschem.
CELLS := $(basename $(notdir $(wildcard xschem/kumosc_*.sch)))
TYPED := $(basename $(notdir $(wildcard cells/*.cir)))
DRAWN := $(filter-out $(TYPED),$(CELLS))
SCHEMATICS := $(TYPED:%=xschem/%.sch) $(TYPED:%=xschem/%.sym)
NETLISTS := $(CELLS:%=build/schematic/%.spice)

.PHONY: all schematics netlists model gds pex test typical crossings records plots pictures clean

all: netlists model

# the behavioural model, compiled for ngspice
model: build/model/kumosc.osdi

build/model/kumosc.osdi: model/kumosc.va
	@mkdir -p build/model
	openvaf $< -o $@

schematics: $(SCHEMATICS)

netlists: $(NETLISTS) build/schematic/kumosc.spice

# layouts: one KLayout script per drawn block, GDS in build/gds
PYTHON_EXE ?= python3
LAYOUTS := $(basename $(notdir $(wildcard layout/kumosc_*.py)))
gds: $(LAYOUTS:%=build/gds/%.gds) build/gds/kumosc.gds

# The kit's PCell library writes and deletes a fixed file in TMPDIR, so parallel layout jobs
# each get a folder of their own.
build/gds/%.gds: layout/%.py layout/kit.py build/schematic/%.spice
	@mkdir -p build/gds build/tmp/$*
	TMPDIR=$(CURDIR)/build/tmp/$* $(PYTHON_EXE) $< $@

# the top level places the blocks' GDS and reads their port labels
build/gds/kumosc.gds: layout/kumosc.py layout/kit.py $(LAYOUTS:%=build/gds/%.gds)
	$(PYTHON_EXE) $< $@

# the top's schematic for LVS: every block and the hand-written levels in one netlist
build/schematic/kumosc.spice: $(NETLISTS) cells/kumosc_bias.spice cells/kumosc.spice
	{ echo "* kumosc top level for LVS"; cat $(NETLISTS) cells/kumosc_bias.spice; \
	  grep -v '^\.include' cells/kumosc.spice; } > $@

# Our own extracted netlists (tools/pex.py). signoff writes Magic's npn13G2 with nx alone, so the
# self-heating that the schematics switch off would be on, and iconst's zero-current dummies stop
# the operating point: selft=0 goes back and shorted dummies go. Series rppd strips and parallel
# MOS units are merged as LVS merges them, which cuts the whole circuit's CPU time by about two
# fifths. The top's flat extraction holds every block, iconst's npn13G2 too. Each configuration's
# variable, set empty, gives Magic's own netlist, which this starts from.
pex: build/pex/kumosc_iconst.spice build/pex/kumosc.spice

PEX_kumosc = signoff/kumosc_top.toml -D top_netlist=
PEX_kumosc_iconst = signoff/kumosc_iconst.toml -D iconst_netlist=

build/pex/%.spice: build/gds/%.gds build/schematic/%.spice tools/pex.py
	signoff extract $(PEX_$*) --to build/pex/magic --out build/signoff/pex_$* $*
	python3 tools/pex.py build/pex/magic/$*.spice $@

xschem/%.sch xschem/%.sym: cells/%.cir tools/cir2sch.py
	python3 tools/cir2sch.py $< xschem

# xschem needs its own folder under HOME, or parallel runs exit 1 with no netlist
build/schematic/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/schematic $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o ../build/schematic $*.sch
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

# pictures of the drawn schematics for the docs
pictures: $(DRAWN:%=doc/schematic_%.png)

# the restorer's sheet holds 70 devices with their notes, which stay legible only at this width
PICTURE_WIDTH := 2000
doc/schematic_kumosc_restorer.png: PICTURE_WIDTH := 3000

doc/schematic_%.png: xschem/%.sch xschem/%.sym
	@mkdir -p build/svg $(HOME)/.xschem
	cd xschem && xschem -q -x --rcfile $(XSCHEMRC) --tcl 'set dark_colorscheme 0' \
	  --svg --plotfile ../build/svg/$*.svg $*.sch
	rsvg-convert -b white -w $(PICTURE_WIDTH) build/svg/$*.svg -o $@

test:
	python3 tools/cir2sch.py --check cells/*.cir
	python3 -m pytest -q tests

# the oscillator at the typical corner, both ranges
SIGNOFF ?= signoff
typical: netlists model gds pex
	$(SIGNOFF) sim signoff/kumosc.toml frequency --corner tt --samples 0
	$(SIGNOFF) sim signoff/kumosc.toml current --corner tt

# each block's shortest bench at the crossings the sign-off corners leave out (not in CI)
crossings: netlists gds pex
	signoff run signoff/crossings/kumosc_crossings.toml | tee build/crossings.log

# the model's records (not in CI): the model bench at every corner and range, then the fitted
# model over temperature in 1 C steps and the count of a 1 ms timer
records: netlists model gds pex
	$(SIGNOFF) sim signoff/kumosc.toml model
	python3 tools/model_records.py build/signoff/kumosc.sim.model/spec/model doc/records

# the datasheet's plots, from a whole sign-off run's folders (RUN) and the model's records
RUN ?= build/signoff/kumosc
plots:
	python3 -c "import matplotlib" 2>/dev/null || python3 -m pip install -q matplotlib
	python3 tools/plots.py $(RUN) doc/records doc/plots

clean:
	rm -rf build
