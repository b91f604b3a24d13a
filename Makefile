# ==============================================================================
# Makefile   builds netlists, runs the main bench and the tests
# ==============================================================================

CELLS    := qvco_core qvco_bank qvco_bias qvco_buffer
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON   ?= python3
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlist schematics sim test split ripple sweep spur-check plots schematic-png clean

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

sim: netlist extracted
	signoff sim signoff/qvco.toml function --corner tt

test: netlist
	$(PYTHON) -m pytest -q tests

# Shared tail against split tails, and the IQ capacitor on either tank, with
# the model beside the transistors. No row uses it, so the sign-off run leaves
# it out; its results are recorded apart. The extracted core has no device
# names to edit, so it runs on the schematic.
split: netlist
	signoff sim signoff/qvco.toml split model_split --corner tt,ss_cold,ss_hot,ff_cold --schematic --out build/signoff/split

# 10 mV peak of 20 MHz on the supply at the band points of iq (2.40, 2.44 and
# 2.48 GHz on the covering code), with a tuning source of 0 and 1 kohm. No row
# uses it; the spur row comes from the model.
ripple: netlist extracted
	signoff sim signoff/qvco.toml ripple --corner tt,ss_hot -j 2 --out build/signoff/ripple

# Coupling-gate lag and coupling ratio against IMRR, shared and split tails.
# The extracted core has no device names to edit, so it runs on the schematic.
sweep: netlist
	signoff sim signoff/qvco.toml sweep --corner tt,ss_cold --schematic --out build/signoff/sweep

# The model at the band points of make ripple, for the comparison of the spur.
# The points are read from the ripple run, so make ripple comes first.
spur-check: netlist extracted
	for corner in tt ss_hot; do \
	  points=$$($(PYTHON) -m qvco.plots build/signoff --corner $$corner --points yes) || exit 1; \
	  echo "$$points" | while read code vtune; do \
	    signoff sim signoff/qvco.toml model --corner $$corner --at code=$$code --at vtune_v=$$vtune \
	      --out build/signoff/model/$${corner}_code$${code}_vt$$vtune || exit 1; \
	  done || exit 1; \
	done

# Datasheet plots at the typical corner. The folder is emptied first so that
# no older run mixes into a plot.
plots: netlist extracted
	rm -rf build/plots
	signoff sim signoff/qvco.toml curves --corner tt --out build/plots/curves
	signoff sim signoff/qvco.toml startup --corner tt --out build/plots/startup
	signoff sim signoff/qvco.toml ripple --corner tt --out build/plots/ripple
	points=$$($(PYTHON) -m qvco.plots build/plots --points yes) || exit 1; \
	echo "$$points" | while read code vtune; do \
	  signoff sim signoff/qvco.toml model --corner tt --at code=$$code --at vtune_v=$$vtune \
	    --out build/plots/model/tt_code$${code}_vt$$vtune || exit 1; \
	done
	$(PYTHON) -m qvco.plots build/plots

schematic-png: xschem/qvco_core.sch
	$(PYTHON) xschem/png.py xschem/qvco_core.sch doc/qvco_core_schematic.png

# ------------------------------------------------------------------------------
# Layouts of the drawn cells
# ------------------------------------------------------------------------------

.PHONY: layout layout-png extracted rules

MAGICRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3
DRAWN      := qvco_core qvco_bias qvco_bank qvco_buffer

# Magic draws each cell from the kit's generators in seconds, so the cells are
# always redrawn. Its GDS lacks the resistors' EXTBlock, and rhigh's nSD,
# which a KLayout step adds.
layout:
	@mkdir -p build/layout
	for cell in $(DRAWN); do \
	  rm -f build/layout/$$cell.magic.gds build/layout/$$cell.gds; \
	  magic -dnull -noconsole -rcfile $(MAGICRC) layout/$$cell.tcl < /dev/null > build/layout/$$cell.log 2>&1 || exit 1; \
	  $(PYTHON_EXE) layout/extblock.py build/layout/$$cell.magic.gds build/layout/$$cell.gds || exit 1; \
	done

# Magic gives every transistor finger an instance of its own; the identical
# parallel fingers are merged for the whole-circuit runs.
extracted: layout
	for cell in $(DRAWN); do \
	  signoff extract -D merged= signoff/$$cell.toml $$cell || exit 1; \
	  $(PYTHON) -m qvco.merge build/extracted/$$cell.spice build/extracted/$${cell}_merged.spice || exit 1; \
	done

# The project's own LU.b and wide-metal spacing check of every drawn cell
rules: layout
	for cell in $(DRAWN); do \
	  $(PYTHON) -m qvco.rules build/layout/$$cell.gds --top $$cell --strict || exit 1; \
	done

layout-png: layout
	for cell in $(DRAWN); do \
	  klayout -zz -rd gds=build/layout/$$cell.gds -rd png=doc/$${cell}_layout.png -r layout/png.py || exit 1; \
	done

clean:
	rm -rf build
