# easystart-sizer: views, layout and sign-off of ota1

PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DESIGN := design/ota1.toml
SIZES := sizes/ota1.toml
CELLS := ota1_core bias_gen ota1
ROOT := $(CURDIR)

# each stage prints its elapsed time
timed = @start=$$(date +%s); $(2) || exit 1; echo "stage $(1): $$(( $$(date +%s) - start )) s"

.PHONY: all sizes views gen compare docs tables charts layout signoff solver test unit study study-fingers study-bias study-modulator study-swing study-cmfb study-cmfb5 study-cmfb7 study-cmfb8 study-cmloop study-hot clean

all: views layout signoff

sizes:
	easystart-sizer size $(DESIGN)

views: sizes
	easystart-sizer views $(SIZES)

# fresh sizes and views for the [[rebuilt]] comparison with the committed ones
gen:
	@rm -rf build/gen
	$(call timed,size,easystart-sizer size $(DESIGN) --out build/gen)
	$(call timed,views,easystart-sizer views build/gen/$(SIZES) --out build/gen > /dev/null)

# the sizer's predictions against the schematic benches of the views just built
compare: gen
	$(call timed,compare,easystart-sizer compare build/gen/$(SIZES) --views build/gen --jobs $(JOBS))

# gm/ID tables: by default the corners that sizing the design reads, the charts need TABLE_CORNERS=default
TABLE_CORNERS ?=
JOBS ?= $(shell nproc)
TABLE_SET = $(if $(TABLE_CORNERS),--corners $(TABLE_CORNERS),--design $(DESIGN))

tables:
	$(call timed,tables,easystart-sizer tables $(TABLE_SET) --jobs $(JOBS))

charts:
	easystart-sizer charts --tables build/tables --out doc/gmid

DOCS := $(wildcard doc/*.rst)

docs:
	$(call timed,docs,$(PYTHON) -m easystart_sizer.docs $(DOCS))

layout: $(CELLS:%=build/gds/%.gds)

# the top cell sources its subcells' scripts, after their own builds and checks
build/gds/ota1.gds: build/gds/ota1_core.gds build/gds/bias_gen.gds

build/gds/%.gds: layout/%.tcl mk/gds.tcl mk/extblock.py
	@rm -rf build/mag/$*
	@mkdir -p build/gds build/mag/$*
	@rm -f $@
	$(call timed,layout $*,cd build/mag/$* && CELL=$* ROOT=$(ROOT) magic -dnull -noconsole -rcfile $(MAGICRC) $(ROOT)/mk/gds.tcl > ../$*.log 2>&1 && grep "magic drc" ../$*.log)
	@test -s $@ || { echo "layout $*: Magic wrote no GDS, see build/mag/$*.log"; exit 1; }
	$(call timed,extblock $*,klayout -b -r mk/extblock.py -rd gds=$@ || { rm -f $@; exit 1; })

signoff: gen layout
	$(call timed,signoff,signoff run signoff/ota1.toml)
	$(call timed,agreement,easystart-sizer agreement build/signoff/ota1)

# the sign-off run's integrator bench again with ngspice's default solver, against its run with KLU
solver:
	$(call timed,solver,easystart-sizer solver build/signoff/ota1)

unit:
	$(call timed,unit tests,$(PYTHON) -m pytest -q)

test: tables unit docs compare signoff solver

# single-finger operating points behind the first sizes, at the three corners
MOS_MODELS := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib
RES_MODELS := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib
CAP_MODELS := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib
CORNERS := tt:1.2:27 ss:1.08:125 ff:1.32:-40
# bias generator over temperature and resistor corner: process, resistors, supply, temperature
BIAS_CASES := tt:typ:1.2:27 tt:typ:1.2:-40 tt:typ:1.2:125 ss:wcs:1.08:125 ff:bcs:1.32:-40 \
    ss:bcs:1.08:125 ff:bcs:1.08:125 ss:wcs:1.08:-40 ff:wcs:1.08:-40

study: study-fingers study-bias study-modulator study-swing study-cmfb

study-fingers:
	@mkdir -p build/study
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/study/
	for corner in $(CORNERS); do \
	    set -- $$(echo $$corner | tr : ' '); \
	    { head -n 1 study/finger_op.sp; \
	      echo ".lib $(MOS_MODELS) mos_$$1"; echo ".temp $$3"; echo ".param vdd = $$2"; \
	      tail -n +2 study/finger_op.sp; } > build/study/finger_op_$$1.sp; \
	    (cd build/study && ngspice -b finger_op_$$1.sp > finger_op_$$1.log 2>&1) || exit 1; \
	    echo "== $$1 $$2 V $$3 C"; grep " = " build/study/finger_op_$$1.log | grep -v "^\." ; \
	done

study-bias:
	@mkdir -p build/study/bias
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/study/bias/
	for case in $(BIAS_CASES); do \
	    set -- $$(echo $$case | tr : ' '); \
	    name=bias_op_$$1_$$2_$$3_$$4; \
	    { head -n 1 study/bias_op.sp; \
	      echo ".lib $(MOS_MODELS) mos_$$1"; echo ".lib $(RES_MODELS) res_$$2"; echo ".lib $(CAP_MODELS) cap_$$2"; \
	      echo ".temp $$4"; echo ".param vdd = $$3"; \
	      tail -n +2 study/bias_op.sp; } > build/study/bias/$$name.sp; \
	    (cd build/study/bias && ngspice -b $$name.sp > $$name.log 2>&1) || exit 1; \
	    echo "== $$1 MOS, $$2 resistors, $$3 V, $$4 C"; grep " = " build/study/bias/$$name.log | grep -v "^\." ; \
	done

study-modulator:
	@mkdir -p build/study
	easystart-sizer modulator > build/study/modulator.txt

# attempts at the output range on the schematic, at ss and 1.08 V, -40 and 125 C: name:netlist:sizes (see doc/ota1.rst)
SWING_ATTEMPTS := booster:cg_booster: \
    cold:cg_booster:ld=10u,wsrc=2u,nsrc=1,wpcas=8u,npcas=4,wpc=2u,wct=4u,nct=2,wcd=8u,ncd=4,lcm=4u \
    hot:cg_booster:ld=10u,wsrc=6u,nsrc=3,wpc=2u \
    ideal:ideal_cm:ld=6u,wsrc=6u,nsrc=3,wpcas=8u,npcas=4,wpc=2u

study-swing:
	for attempt in $(SWING_ATTEMPTS); do \
	    name=$${attempt%%:*}; rest=$${attempt#*:}; netlist=$${rest%%:*}; sizes=$${rest#*:}; \
	    set -- --at temp=-40,125; for size in $$(echo $$sizes | tr , ' '); do set -- "$$@" --at $$size; done; \
	    echo "== $$name"; signoff sim study/swing/$$netlist.toml swing --schematic --corner ss_1v08_125c "$$@" || exit 1; \
	done

# attempt 4 of the output-range study on the schematic (study/cmfb/attempt_4.txt). Its bias_gen and core_swing are the
# committed ones with the pcas diode widened, written into build/ here; each must differ from its source in one line.
# One bench at a time, since each signoff sim of the same configuration and bench writes one run folder.
CMFB_BUILD := build/study/cmfb
CMFB_GRID := --at temp=-40,125 --at vdd=1.08,1.32
# one_line_changed(source, copy): fails unless the copy differs from the source in exactly one line
one_line_changed = test "$$(diff $(1) $(2) | grep -c '^>')" = 1 || { echo "study-cmfb: $(2) does not differ from $(1) in one line"; exit 1; }

study-cmfb:
	@mkdir -p $(CMFB_BUILD)
	sed 's/^xmppc pcas pcas vddb vdd sg13_lv_pmos w=1.2u /xmppc pcas pcas vddb vdd sg13_lv_pmos w=7.2u /' \
	    netlist/bias_gen.spice > $(CMFB_BUILD)/bias_gen.spice
	@$(call one_line_changed,netlist/bias_gen.spice,$(CMFB_BUILD)/bias_gen.spice)
	sed 's/^xdc pcas pcas vddb vddb sg13_lv_pmos w=1u /xdc pcas pcas vddb vddb sg13_lv_pmos w=6u /' \
	    benches/core_swing.sp > $(CMFB_BUILD)/core_swing.sp
	@$(call one_line_changed,benches/core_swing.sp,$(CMFB_BUILD)/core_swing.sp)
	signoff sim study/cmfb/ota1.toml core_swing --schematic $(CMFB_GRID)
	signoff sim study/cmfb/ota1.toml swing --schematic
	signoff sim study/cmfb/ota1.toml swing --schematic $(CMFB_GRID)
	signoff sim study/cmfb/ota1.toml ac --schematic
	signoff sim study/cmfb/ota1.toml integrator --schematic
	signoff sim study/cmfb/ota1.toml wake --schematic

# Attempts 5, 7 and 8 (study/cmfb/attempt_5.txt, attempt_7.txt, attempt_8.txt): study/cmfb/design_N.toml through
# the sizer, the views and the layout into build/study/cmfbN, then the layout checks and every bench of
# signoff/ota1.toml on its extraction. Attempt 5 takes about half an hour on eight cores, mostly the integrator
# bench on the extracted core. Attempt 7 took longer, because its extracted core benches fell back to ngspice's
# transient operating point before those benches got their 1 pS shunt; on attempt 8's extraction, without the
# shunt, core_swing took about 14 minutes a corner.
study-cmfb5 study-cmfb7 study-cmfb8: study-cmfb%:
	@rm -rf build/study/cmfb$* && mkdir -p build/study/cmfb$*/design build/study/cmfb$*/build/gds
	cp study/cmfb/design_$*.toml build/study/cmfb$*/design/ota1.toml
	easystart-sizer size build/study/cmfb$*/design/ota1.toml --limits signoff/ota1.limits.toml --out build/study/cmfb$*
	easystart-sizer views build/study/cmfb$*/sizes/ota1.toml --out build/study/cmfb$* > /dev/null
	for cell in $(CELLS); do \
	    mkdir -p build/study/cmfb$*/build/mag/$$cell && \
	    (cd build/study/cmfb$*/build/mag/$$cell && CELL=$$cell ROOT=$(ROOT)/build/study/cmfb$* magic -dnull -noconsole \
	        -rcfile $(MAGICRC) $(ROOT)/mk/gds.tcl > ../$$cell.log 2>&1) && \
	    grep "magic drc" build/study/cmfb$*/build/mag/$$cell.log && \
	    klayout -b -r mk/extblock.py -rd gds=build/study/cmfb$*/build/gds/$$cell.gds || exit 1; \
	done
	sed -e '1i name = "ota1_cmfb$*"' -e 's#"build/gds/#"build/study/cmfb$*/build/gds/#' \
	    -e 's#"netlist/#"build/study/cmfb$*/netlist/#' -e 's#"benches/#"build/study/cmfb$*/benches/#' \
	    signoff/ota1.toml > build/study/cmfb$*/ota1.toml
	signoff run build/study/cmfb$*/ota1.toml --only drc,lvs,pex,spec

# Attempt 6 (study/cmfb/attempt_6.txt): hand variants of attempt 5's common-mode loop on the schematic. Each line
# of study/cmfb/cmloop.txt is a sed script for the core netlist that the sizer and views write from
# study/cmfb/design_5.toml; every variant runs the recovery bench at the three corners, the integrator at tt and
# the ac bench at ss, and the variants of CMLOOP_FULL also the swing, core_swing and wake benches at the three
# corners and the integrator and recovery benches over 20 mismatch samples at tt, $(JOBS) runs at a time.
# signoff sim exits non-zero on a missed row, so a run counts as done when its log holds the bench's figures; a
# run without them, or a variant whose script changes nothing, stops the target.
CMLOOP := build/study/cmloop
CMLOOP_RUNS := recovery:tt_1v20_27c:0 recovery:ss_1v08_125c:0 recovery:ff_1v32_m40c:0 integrator:tt_1v20_27c:0 \
    ac:ss_1v08_125c:0
CMLOOP_FULL := diode_stack two_path two_path_long
CMLOOP_CORNERS := tt_1v20_27c ss_1v08_125c ff_1v32_m40c
CMLOOP_FULL_RUNS := $(foreach bench,swing core_swing wake,$(foreach corner,$(CMLOOP_CORNERS),$(bench):$(corner):0)) \
    integrator:tt_1v20_27c:20 recovery:tt_1v20_27c:20

study-cmloop:
	@rm -rf $(CMLOOP) && mkdir -p $(CMLOOP)/base/design
	cp study/cmfb/design_5.toml $(CMLOOP)/base/design/ota1.toml
	easystart-sizer size $(CMLOOP)/base/design/ota1.toml --limits signoff/ota1.limits.toml --out $(CMLOOP)/base > /dev/null
	easystart-sizer views $(CMLOOP)/base/sizes/ota1.toml --out $(CMLOOP)/base > /dev/null
	grep -v '^#' study/cmfb/cmloop.txt | while IFS='	' read -r name script; do \
	    dir=$(CMLOOP)/$$name && mkdir -p $$dir/netlist && \
	    cp $(CMLOOP)/base/netlist/bias_gen.spice $(CMLOOP)/base/netlist/ota1.spice $$dir/netlist/ && \
	    sed -e "$$script" $(CMLOOP)/base/netlist/ota1_core.spice > $$dir/netlist/ota1_core.spice || exit 1; \
	    if [ -n "$$script" ] && cmp -s $(CMLOOP)/base/netlist/ota1_core.spice $$dir/netlist/ota1_core.spice; then \
	        echo "variant $$name: its script changes nothing"; exit 1; fi; \
	    sed -e "1i name = \"cmloop_$$name\"" -e "s#\"netlist/#\"$$dir/netlist/#" \
	        -e "s#\"benches/#\"$(CMLOOP)/base/benches/#" signoff/ota1.toml > $$dir/ota1.toml; \
	done
	{ for name in $$(grep -v '^#' study/cmfb/cmloop.txt | cut -f1); do for run in $(CMLOOP_RUNS); do \
	    echo $$name $$run; done; done; \
	  for name in $(CMLOOP_FULL); do for run in $(CMLOOP_FULL_RUNS); do echo $$name $$run; done; done; } \
	    | tr : ' ' > $(CMLOOP)/runs.txt
	xargs -P $(JOBS) -n 4 sh -c \
	    'signoff sim $(CMLOOP)/$$0/ota1.toml $$1 --schematic --corner $$2 --samples $$3 \
	        --out $(CMLOOP)/$$0/$$1_$$2_$$3 > $(CMLOOP)/$$0/$$1_$$2_$$3.log 2>&1; true' < $(CMLOOP)/runs.txt
	while read -r name bench corner samples; do \
	    echo "== $$name, $$samples samples"; grep "^$$bench $$corner" $(CMLOOP)/$$name/$${bench}_$${corner}_$$samples.log \
	        || exit 1; grep "^row " $(CMLOOP)/$$name/$${bench}_$${corner}_$$samples.log; \
	done < $(CMLOOP)/runs.txt

# the integrator bench on the extracted top at ss with best-case resistors and capacitors, 1.08 V and 125 C, where
# the bias generator draws most; the corner is the study's own and stays out of the sign-off configuration
HOT := build/study/hot

study-hot:
	@rm -rf $(HOT) && mkdir -p $(HOT)
	sed -e '1i name = "ota1_hot"' signoff/ota1.toml > $(HOT)/ota1.toml
	cat study/hot/corner.toml >> $(HOT)/ota1.toml
	signoff sim $(HOT)/ota1.toml integrator --corner ss_bcs_1v08_125c --samples 0 --out $(HOT)/corner
	signoff sim $(HOT)/ota1.toml integrator --corner ss_bcs_1v08_125c --samples 20 --out $(HOT)/mismatch

clean:
	rm -rf build
