# easystart-sizer: views, layout and sign-off of ota1

PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DESIGN := design/ota1.toml
CELLS := ota1_core
ROOT := $(CURDIR)

# each stage prints its elapsed time
timed = @start=$$(date +%s); $(2) || exit 1; echo "stage $(1): $$(( $$(date +%s) - start )) s"

.PHONY: all views layout signoff test unit clean

all: views layout signoff

views:
	easystart-sizer views $(DESIGN)

layout: $(CELLS:%=build/gds/%.gds)

build/gds/%.gds: layout/%.tcl mk/gds.tcl
	@mkdir -p build/gds build/mag/$*
	$(call timed,layout $*,cd build/mag/$* && CELL=$* ROOT=$(ROOT) magic -dnull -noconsole -rcfile $(MAGICRC) $(ROOT)/mk/gds.tcl > ../$*.log 2>&1 && grep "magic drc" ../$*.log)

signoff: layout
	$(call timed,signoff,signoff run signoff/ota1.toml)

unit:
	$(call timed,unit tests,$(PYTHON) -m pytest -q)

test: unit signoff

clean:
	rm -rf build
