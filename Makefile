# lewrfcells build

KIT ?= sky130
BUILD := build/$(KIT)
PYTHON_EXE ?= python3
SHELL := bash

MAGICRC_sky130 := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC_$(KIT))
GALLERY := $(wildcard layout/gallery_$(KIT).tcl)

.PHONY: all layout netlist core-schematic matching margins resnoise noisebudget extracted-core halved ringcheck picture signoff signoff-gallery signoff-core sizing speed test clean check-kit cace mc

all: signoff

# Refuse a kit the project does not know
check-kit:
	@case "$(KIT)" in sky130|ihp) ;; *) echo "make: KIT=$(KIT) is not a kit of this project (sky130, ihp)"; exit 1;; esac

# Draw the gallery cells
layout: check-kit
	@test -n "$(GALLERY)" || { echo "make: kit $(KIT) has no gallery yet (see signoff/pending)"; exit 1; }
	@mkdir -p $(BUILD)
	LEW_KIT=$(KIT) LEW_BUILD=$(BUILD) $(MAGIC) layout/build.tcl </dev/null

# Netlist the gallery schematics and the core
# A kit without a gallery netlists its core alone.
netlist: check-kit
	@mkdir -p $(BUILD)/netlist
	@test -n "$(GALLERY)" || echo "make: kit $(KIT) has no gallery yet (see signoff/pending)"
	@if [ -n "$(GALLERY)" ]; then \
	    for cell in $$(tclsh layout/cells.tcl $(KIT) | cut -d' ' -f1); do \
	        echo "netlist: $$cell"; \
	        KIT=$(KIT) bash xschem/netlist.sh xschem/gallery/$(KIT)/$$cell.sch $(BUILD)/netlist/$$cell.spice || exit 1; \
	    done; \
	fi
	@echo "netlist: lna_core"
	KIT=$(KIT) bash xschem/netlist.sh xschem/lna_core_$(KIT).sch $(BUILD)/netlist/lna_core.spice lna_core

# Type out the core schematic from the sizing file
core-schematic: check-kit
	tclsh xschem/make_core.tcl $(KIT)

# Compute the bench matching networks from the core at tt
# A kit whose core is laid out is matched on its extracted netlist, as a
# designer matches the real core. signoff extract writes it to
# build/extracted/, which the kits share, so it is copied under the kit.
matching: check-kit
	@test -f $(BUILD)/netlist/lna_core.spice || $(MAKE) --no-print-directory netlist KIT=$(KIT)
	@if [ -f $(BUILD)/gds/lna_core.gds ]; then \
	    signoff extract signoff/lna_core_$(KIT).toml lna_core || exit 1; \
	    mkdir -p $(BUILD)/extracted && cp build/extracted/lna_core.spice $(BUILD)/extracted/lna_core.spice; \
	    $(PYTHON_EXE) benches/match.py $(KIT) $(BUILD)/extracted/lna_core.spice benches/match_$(KIT).spice \
	        --work $(BUILD)/match --origin extracted; \
	else \
	    $(PYTHON_EXE) benches/match.py $(KIT) $(BUILD)/netlist/lna_core.spice benches/match_$(KIT).spice \
	        --work $(BUILD)/match --origin schematic; \
	fi

# Check the M1 and M2 saturation margins at the low-supply ss points
margins: check-kit
	@test -f $(BUILD)/netlist/lna_core.spice || $(MAKE) --no-print-directory netlist KIT=$(KIT)
	tclsh benches/margins.tcl $(KIT) $(BUILD)/netlist/lna_core.spice $(BUILD)/margins

# Extract the core for the studies, as make matching does
# The netlist is extracted again whenever the core's GDS is newer, so that a
# study never reads the core of an earlier layout.
extracted-core: check-kit $(BUILD)/extracted/lna_core.spice

$(BUILD)/extracted/lna_core.spice: $(BUILD)/gds/lna_core.gds
	signoff extract signoff/lna_core_$(KIT).toml lna_core
	@mkdir -p $(BUILD)/extracted
	cp build/extracted/lna_core.spice $@

$(BUILD)/gds/lna_core.gds:
	@echo "make: $@ is missing, so run make layout KIT=$(KIT) first"; exit 1

# Compare the extracted core on the kit's res_xhigh_po and on its linear copy
# ngspice simulates the body of the kit's res_xhigh_po without thermal noise
# or temperature coefficient, and SG13G2's rppd keeps both, so the study
# runs on SKY130 alone.
resnoise: check-kit
	@if [ "$(KIT)" = ihp ]; then echo "make resnoise: SG13G2's rppd keeps its thermal noise in ngspice, so KIT=ihp needs no study"; exit 1; fi
	@$(MAKE) --no-print-directory extracted-core KIT=$(KIT)
	$(PYTHON_EXE) studies/resnoise.py $(KIT) $(BUILD)/extracted/lna_core.spice --work $(BUILD)/resnoise

# Split the output noise of the schematic and extracted core by contributor
noisebudget: check-kit
	@if [ "$(KIT)" = ihp ]; then echo "make noisebudget: the noise budget is written for the SKY130 kit"; exit 1; fi
	@test -f $(BUILD)/netlist/lna_core.spice || $(MAKE) --no-print-directory netlist KIT=$(KIT)
	@$(MAKE) --no-print-directory extracted-core KIT=$(KIT)
	$(PYTHON_EXE) studies/noise_budget.py $(KIT) $(BUILD)/netlist/lna_core.spice \
	    $(BUILD)/extracted/lna_core.spice --work $(BUILD)/noisebudget

# Record the halved CS fingers with the bench networks and matched again
# A study for the design review's finding 18. It works on two copies of the
# committed tree under build/halved and gates nothing.
halved: check-kit
	bash studies/cs_fingers_halved.sh $(KIT)

# Run the ring and tub rule on every gallery cell and on the core
# The SKY130 core stands in a deep n-well, so its rule runs with --dnw.
ringcheck: layout
	@status=0; \
	while read cell dnw mosfets; do \
	    if [ "$$mosfets" != 1 ]; then echo "ringcheck: $$cell holds no MOSFET, so the rule does not apply"; continue; fi; \
	    flag=""; [ "$$dnw" = 1 ] && flag="--dnw"; \
	    $(PYTHON_EXE) rules/ring_tub.py --kit $(KIT) --gds $(BUILD)/gds/$$cell.gds --top $$cell $$flag || status=1; \
	done < <(tclsh layout/cells.tcl $(KIT)); \
	if [ -f $(BUILD)/gds/lna_core.gds ]; then \
	    flag=""; [ "$(KIT)" = sky130 ] && flag="--dnw"; \
	    $(PYTHON_EXE) rules/ring_tub.py --kit $(KIT) --gds $(BUILD)/gds/lna_core.gds --top lna_core $$flag || status=1; \
	else \
	    echo "ringcheck: the $(KIT) core has no layout yet (see signoff/pending)"; \
	fi; \
	exit $$status

# Render the core's layout for the README
LYP_sky130 := $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp
picture: layout
	$(PYTHON_EXE) layout/render.py --gds $(BUILD)/gds/lna_core.gds --top lna_core \
	    --layers $(LYP_$(KIT)) --out doc/images/lna_core_$(KIT).png --width 900

# Sign off the gallery and the core
signoff: check-kit
	@if [ -n "$(GALLERY)" ]; then $(MAKE) --no-print-directory signoff-gallery KIT=$(KIT) || exit 1; fi
	@$(MAKE) --no-print-directory signoff-core KIT=$(KIT)

signoff-gallery: layout netlist
	signoff run signoff/lew_cells_$(KIT).toml

signoff-core:
	signoff run signoff/lna_core_$(KIT).toml

# Size the core of one kit
# The fits rewrite the committed files under sizing/<kit>/ and the sizing
# file sizing/lna_<kit>.tcl, so that a change in the kit, the sweeps or the
# method shows in git.
SIZING := build/sizing/$(KIT)
sizing: check-kit
	bash sizing/run_sweep.sh $(KIT) $(SIZING)
	@mkdir -p sizing/$(KIT)
	tclsh sizing/process.tcl $(KIT) $(SIZING)/sweep.txt sizing/$(KIT)/process.tcl
	tclsh sizing/compare.tcl $(KIT) sizing/$(KIT)/process.tcl $(SIZING)/kit.txt
	tclsh sizing/sweeps.tcl $(KIT) > $(SIZING)/sweeps.txt
	@while read name corner temperature vds vsb; do \
	    bash sizing/run_sweep.sh $(KIT) $(SIZING)/$$name $$corner $$temperature $$vds $$vsb || exit 1; \
	    tclsh sizing/process.tcl $(KIT) $(SIZING)/$$name/sweep.txt sizing/$(KIT)/$$name.tcl $$corner $$temperature || exit 1; \
	done < $(SIZING)/sweeps.txt
	bash sizing/run_resistors.sh $(KIT) $(SIZING)/resistors
	tclsh sizing/resistors.tcl $(KIT) $(SIZING)/resistors/resistors.txt sizing/$(KIT)/resistors.tcl
	bash sizing/run_stages.sh $(KIT) $(SIZING)/stages
	python3 sizing/cascade_xcheck.py $(SIZING)/stages/cs.s2p $(SIZING)/stages/cg.s2p
	tclsh sizing/maps.tcl $(KIT) sizing/$(KIT)/m1_tt.tcl sizing/$(KIT)/m2_tt.tcl $(SIZING)/maps
	tclsh sizing/choose.tcl $(KIT) sizing/lna_$(KIT).tcl $(SIZING)/candidates.txt
	tclsh sizing/bias.tcl $(KIT) sizing/lna_$(KIT).tcl $(SIZING)/bias
	tclsh sizing/agreement.tcl $(KIT) sizing/lna_$(KIT).tcl sizing/$(KIT)/m1_tt.tcl sizing/$(KIT)/m2_tt.tcl $(SIZING)/agreement

# Time the method against ngspice on part of the map grid
# A report, run once for the sizing guide; it gates nothing.
speed: check-kit
	tclsh sizing/speed.tcl $(KIT) sizing/lna_$(KIT).tcl sizing/$(KIT)/m1_tt.tcl sizing/$(KIT)/m2_tt.tcl $(SIZING)/speed

test:
	bash tests/run

# Name the open rows of targets that are not built yet
cace:
	@echo "make cace: the CACE datasheets are not built yet (signoff/pending lewrfcells:view:datasheet)"
	@exit 1

mc:
	@echo "make mc: the mismatch run is not built yet (signoff/pending lewrfcells:mc)"
	@exit 1

clean:
	rm -rf build
