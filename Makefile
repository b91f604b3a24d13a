# ==============================================================================
# Makefile   builds netlists, runs the main bench and the tests
# ==============================================================================

CELLS    := qvco_core qvco_bank qvco_bias qvco_buffer
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON   ?= python3
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlist schematics sim test split clean

all: netlist

# ------------------------------------------------------------------------------
# Schematics and netlists
# ------------------------------------------------------------------------------

# The leaf schematics are typed out by their generators and committed.
schematics:
	for cell in $(CELLS); do (cd xschem && $(PYTHON) gen/$$cell.py) || exit 1; done

netlist: $(NETLISTS)

# xschem comments out the top cell's .subckt line, so it is restored here.
build/netlist/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/netlist $<
	sed -i -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' $@
	grep -q '^\.subckt $* ' $@

# ------------------------------------------------------------------------------
# Main bench and tests
# ------------------------------------------------------------------------------

sim: netlist
	signoff sim signoff/qvco.toml function --corner tt

test: netlist
	$(PYTHON) -m pytest -q tests

# Shared tail against split tails, and the IQ capacitor on either tank. No row
# uses it, so the sign-off run leaves it out; its results are recorded apart.
split: netlist
	signoff sim signoff/qvco.toml split --corner tt,ss_cold,ss_hot,ff_cold --out build/signoff/split

clean:
	rm -rf build
