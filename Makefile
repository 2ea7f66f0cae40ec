# ---------------------------------------------------------------------------
# Makefile   builds the default channel and runs the tests
# ---------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
PDK      ?= sky130A
export PDK_ROOT PDK

CELLS    := csa amp
MAGICRC  := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
NETLISTS := $(CELLS:%=build/netlist/%.spice)
LAYOUTS  := $(CELLS:%=build/gds/%.gds)

PEAKING  := 25n
CHARGE   := 1p

.PHONY: all size netlists layouts plots devices test rebuilt extract tests signoff clean

all: size layouts plots

# ---------------------------------------------------------------------------
# Sizing and netlists
# ---------------------------------------------------------------------------

size: xschem-home
	./pecshaper size -peaking $(PEAKING) -charge $(CHARGE)

netlists: size

devices:
	./pecshaper devices

.PHONY: xschem-home
xschem-home:
	@mkdir -p $(HOME)/.xschem

# ---------------------------------------------------------------------------
# Layout
# ---------------------------------------------------------------------------

layouts: $(LAYOUTS)

build/gds/%.gds: layout/%.tcl layout/lib.tcl lib/params.tcl sizing/default.params
	@mkdir -p build/gds build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl > build/layout/$*.out 2>&1 \
		|| { tail -20 build/layout/$*.out; exit 1; }
	@test -s $@ || { echo "magic wrote no $@"; tail -20 build/layout/$*.out; exit 1; }

# ---------------------------------------------------------------------------
# Documents
# ---------------------------------------------------------------------------

plots:
	tclsh doc/tot_curve.tcl

# ---------------------------------------------------------------------------
# Tests and sign-off
# ---------------------------------------------------------------------------

test: all rebuilt tests signoff

# The rebuild must give back the committed parameters, schematics,
# device tables and ToT plot byte for byte.
rebuilt: all
	@git diff --exit-code --stat -- sizing xschem doc/tot_curve.svg \
		|| { echo "rebuilt files differ from the committed ones"; exit 1; }

# The own checks also run on the netlists that signoff extracts from the
# layouts, so the extraction comes before the tests.
extract: layouts
	signoff extract signoff/channel.toml $(CELLS)

tests: extract
	tclsh tests/all.tcl

signoff:
	signoff run signoff/channel.toml

clean:
	rm -rf build
