# lewrfcells build

KIT ?= sky130
BUILD := build/$(KIT)
PYTHON_EXE ?= python3
SHELL := bash

MAGICRC_sky130 := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC_$(KIT))
GALLERY := $(wildcard layout/gallery_$(KIT).tcl)

.PHONY: all layout netlist ringcheck signoff signoff-gallery signoff-core sizing test clean check-kit

all: signoff

# Refuse a kit the project does not know
check-kit:
	@case "$(KIT)" in sky130|ihp) ;; *) echo "make: KIT=$(KIT) is not a kit of this project (sky130, ihp)"; exit 1;; esac

# Draw the gallery cells
layout: check-kit
	@test -n "$(GALLERY)" || { echo "make: kit $(KIT) has no gallery yet (see signoff/pending)"; exit 1; }
	@mkdir -p $(BUILD)
	LEW_KIT=$(KIT) LEW_BUILD=$(BUILD) $(MAGIC) layout/build.tcl </dev/null

# Netlist the gallery schematics
netlist: check-kit
	@test -n "$(GALLERY)" || { echo "make: kit $(KIT) has no gallery yet (see signoff/pending)"; exit 1; }
	@mkdir -p $(BUILD)/netlist
	@for cell in $$(tclsh layout/cells.tcl $(KIT) | cut -d' ' -f1); do \
	    echo "netlist: $$cell"; \
	    bash xschem/netlist.sh xschem/gallery/$(KIT)/$$cell.sch $(BUILD)/netlist/$$cell.spice || exit 1; \
	done

# Run the ring and tub rule on every gallery cell
ringcheck: layout
	@status=0; \
	while read cell dnw; do \
	    flag=""; [ "$$dnw" = 1 ] && flag="--dnw"; \
	    $(PYTHON_EXE) rules/ring_tub.py --kit $(KIT) --gds $(BUILD)/gds/$$cell.gds --top $$cell $$flag || status=1; \
	done < <(tclsh layout/cells.tcl $(KIT)); \
	exit $$status

# Sign off the gallery and the core
signoff: check-kit
	@if [ -n "$(GALLERY)" ]; then $(MAKE) --no-print-directory signoff-gallery KIT=$(KIT) || exit 1; fi
	@$(MAKE) --no-print-directory signoff-core KIT=$(KIT)

signoff-gallery: layout netlist
	signoff run signoff/lew_cells_$(KIT).toml

signoff-core:
	signoff run signoff/lna_core_$(KIT).toml

# Characterise the kit and fit its ACM constants
# The fit rewrites the committed sizing/<kit>/process.tcl, so that a change in
# the kit or the sweep shows in git.
SIZING := build/sizing/$(KIT)
sizing: check-kit
	bash sizing/run_sweep.sh $(KIT) $(SIZING)
	@mkdir -p sizing/$(KIT)
	tclsh sizing/process.tcl $(KIT) $(SIZING)/sweep.txt sizing/$(KIT)/process.tcl
	tclsh sizing/compare.tcl $(KIT) sizing/$(KIT)/process.tcl $(SIZING)/kit.txt
	bash sizing/run_stages.sh $(KIT) $(SIZING)/stages
	python3 sizing/cascade_xcheck.py $(SIZING)/stages/cs.s2p $(SIZING)/stages/cg.s2p

test:
	bash tests/run

clean:
	rm -rf build
