# drytrip build

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
CONFIG := signoff/drytrip.toml
PYTHON_EXE ?= python3
BENCH ?= trip
CORNER ?= tt

.PHONY: all netlist layout extracted picture sim main signoff test crossings ranges hold dip flow seq plots clean

all: netlist

netlist: $(NETLISTS)

# xschem comments out the top cell's .subckt lines, so they are restored here
build/xschem/%.spice: xschem/%.sch | build/xschem
	mkdir -p $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(CURDIR)/build/xschem -N $*.raw.spice $<
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' build/xschem/$*.raw.spice > $@
	rm -f build/xschem/$*.raw.spice

build/xschem:
	mkdir -p $@

layout: build/layout/core.gds

# Magic returns 0 even when the script stops early, so the GDS is checked
build/layout/core.gds: layout/core.tcl
	rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/core.tcl < /dev/null
	test -s $@

# Magic's netlist with the schematic's self-heating setting, which the
# configurations simulate in its place
extracted: build/layout/core_selft.spice

build/layout/core_selft.spice: build/layout/core.gds layout/selft.tcl layout/extract.toml $(NETLISTS) spice/core.spice
	signoff extract layout/extract.toml core
	tclsh layout/selft.tcl build/extracted/core.spice $@

# The committed picture of the drawn core
picture: build/layout/core.gds
	$(PYTHON_EXE) layout/picture.py build/layout/core.gds doc/core_layout.png

sim: netlist extracted
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

main: netlist extracted
	signoff sim $(CONFIG) trip --corner tt --samples 0

signoff: netlist extracted
	signoff run $(CONFIG)

# Run outside CI; the results go into doc/crossings.rst
crossings: netlist extracted
	tclsh bench/crossings/run.tcl

# The wake and sample benches at both ends of the temperature and supply
# ranges, outside CI; the results go into doc/crossings.rst
ranges: netlist extracted
	signoff sim bench/ranges/ranges.toml wake sample --out build/ranges

# OT_PREV raised 4 us to 0.5 us before VALID at tt and 100 C, inside the
# hysteresis, outside CI; the readings go into the datasheet
hold: netlist extracted
	signoff sim bench/ranges/ranges.toml hold --corner tt --at temp=100 --out build/hold
	cat build/hold/spec/hold/*/hold.txt

# Supply dips with EN high after VALID at every corner, outside CI; the
# results go into the wake-up note
dip: netlist extracted
	signoff sim bench/ranges/ranges.toml dip --out build/dip

# The sequencer's Icarus bench and its OpenROAD flow, outside sign-off
seq:
	mkdir -p build/seq
	SIGNOFF_DIR=$(CURDIR)/build/seq tclsh bench/seq/seq.tcl

flow:
	mkdir -p build/flow
	SIGNOFF_DIR=$(CURDIR)/build/flow tclsh flow/flow.tcl

# The datasheet's plots, from runs made here and named on each plot
plots: netlist extracted picture
	command -v gnuplot >/dev/null || (apt-get update -q && apt-get install -y -q gnuplot-nox)
	rm -rf build/plots
	mkdir -p build/plots
	echo "signoff sim of commit $$(git describe --always --dirty)" > build/plots/run.txt
	signoff sim $(CONFIG) trip --corner tt --out build/plots/samples
	signoff sim $(CONFIG) trip loop --corner tt,slow,fast --samples 0 --out build/plots/corners
	signoff sim $(CONFIG) wake --corner tt --out build/plots/wake
	tclsh doc/plots/plots.tcl

test: netlist
	tclsh tests/run.tcl
	tclsh tests/seq_test.tcl
	tclsh tests/model_test.tcl
	tclsh tests/system_test.tcl
	tclsh tests/sampled_test.tcl
	$(PYTHON_EXE) tests/rules_test.py

clean:
	rm -rf build
