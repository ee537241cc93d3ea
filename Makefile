# pilot-carry: one target a step, every output under build/

# The pins in requirements.txt need Python 3.12 or newer; the Debian system
# Python serves them, where the python3 first on PATH may not.
SYSTEM_PYTHON ?= /usr/bin/python3
VENV := .venv
PYTHON := $(VENV)/bin/python

CELLS := pc_ninv_1 pc_pinv_1 pc_ncarry_1 pc_pcarry_1 pc_inv_1 pc_a21oi_1 pc_o21ai_1 pc_fill_1 pc_fill_2 pc_fill_4
SPICEINIT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit
TECH_LEF := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
BLOCK := inv4

DYNAMIC := pc_ninv_1 pc_pinv_1 pc_ncarry_1 pc_pcarry_1
STATIC := pc_inv_1 pc_a21oi_1 pc_o21ai_1

.PHONY: static all venv cells rings coupling lef lib lib-diff verilog views pictures extract size sweep study loads targets ripple rails hold-step liberty-check constraint-levels block signoff test pending clean

all: cells lef

# the Python environment, made once and again only when requirements.txt changes
venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	@$(SYSTEM_PYTHON) -c 'import sys; sys.exit(sys.version_info < (3, 12))' || \
	    { echo "make: $(SYSTEM_PYTHON) is older than Python 3.12; set SYSTEM_PYTHON to a newer one" >&2; exit 1; }
	$(SYSTEM_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

cells: venv
	$(PYTHON) -m pilot.layout.build --out build/gds $(CELLS)

# every npn13G2 and every precharged diffusion in a closed guard ring, no closer than stated
rings: cells
	$(PYTHON) -m pilot.measure.rings build/gds $(CELLS)

lef: cells
	$(PYTHON) -m pilot.layout.lef build/gds build/lef/pilot_carry.lef

# Liberty at every corner of the locked limits, from the extracted netlists, and the
# Verilog models from the typical one
LIBS := pilot_carry_tt_1p20V_25C pilot_carry_ss_1p08V_125C

lib: extract lef
	$(PYTHON) -m pilot.timing.characterise --netlists build/extracted --lef build/lef/pilot_carry.lef \
	    --out build/lib --runs build/char

# every figure of the rebuilt Liberty files against the committed ones
lib-diff: lib
	$(foreach name,$(LIBS),$(PYTHON) -m pilot.timing.libdiff lib/$(name).lib build/lib/$(name).lib &&) true

verilog: lib
	$(PYTHON) -m pilot.timing.verilog build/lib/pilot_carry_tt_1p20V_25C.lib build/verilog

# copy the rebuilt views over the committed ones
views: lef lib verilog
	cp build/lef/pilot_carry.lef lef/pilot_carry.lef
	cp $(foreach name,$(LIBS),build/lib/$(name).lib) lib/
	cp $(foreach cell,$(CELLS),build/verilog/$(cell).v) verilog/

# layout pictures for the manual, committed under doc/images
pictures: cells block
	$(PYTHON) -m pilot.layout.picture build/gds doc/images $(DYNAMIC)
	$(PYTHON) -m pilot.layout.picture build/block doc/images $(BLOCK)

# signoff extract empties its --out folder first, by default one under build/signoff beside
# the report of signoff run; every extraction here writes its logs outside build/signoff
extract: cells
	signoff extract signoff/pilot.toml $(DYNAMIC) $(STATIC) --out build/extract

# the clock budget of every precharged node and npn13G2 base, on the extracted cells
coupling: extract
	$(PYTHON) -m pilot.measure.coupling --netlists build/extracted --schematics cells $(DYNAMIC)

# an ngspice run folder: the kit's .spiceinit with one thread, HOME for ngspice
define run_folder
	mkdir -p $(1)
	cp $(SPICEINIT) $(1)/.spiceinit
	echo "set num_threads=1" >> $(1)/.spiceinit
endef
NGSPICE = HOME=$(CURDIR)/$(1) PDK=ihp-sg13g2 ngspice -b

# the sizing bench at tt, on the schematics and on the extracted cells
size: extract
	$(call run_folder,build/size)
	sed 's#^\.include cells/#.include build/extracted/#' benches/size_inverters.sp > build/size/size_extracted.sp
	$(call NGSPICE,build/size) benches/size_inverters.sp > build/size/size_inverters.log 2>&1
	$(call NGSPICE,build/size) build/size/size_extracted.sp > build/size/size_extracted.log 2>&1
	! grep -i -E "error|not available" build/size/size_inverters.log build/size/size_extracted.log
	@echo "schematics"; grep -E "^(n|p)_" build/size/size_inverters.log
	@echo "extracted"; grep -E "^(n|p)_" build/size/size_extracted.log

# the sizing sweep: every candidate of pilot/study/sweep.py drawn by the cell generators, extracted and
# simulated at tt, the chosen pair and the pair before re-sizing through the swing bench; writes
# doc/sweep_table.rst
sweep: venv
	$(PYTHON) -m pilot.study.sweep --out build/sweep --table doc/sweep_table.rst --jobs 3

# the full-swing study on the schematics, tables written to doc/study_tables.rst
study: venv
	$(PYTHON) -m pilot.study.study all

# edges and restore of the extracted dynamic cells against load, beside the kit
# cells extracted the same way, at tt
loads: extract
	$(call run_folder,build/loads/run)
	signoff extract signoff/pilot.toml sg13g2_nand2_1 sg13g2_nor2_1 sg13g2_inv_1 \
	    --to build/loads/kit --out build/loads/extract
	$(call NGSPICE,build/loads/run) benches/loads.sp > build/loads/run/loads.log 2>&1
	grep -E "^(load|pullup|hand) " build/loads/run/loads.log > build/loads/run/loads.txt
	awk '{ keys = "figure cell"; values = $$1 " " $$2; \
	    for (i = 3; i <= NF; i++) { split($$i, pair, "="); keys = keys " " pair[1]; values = values " " pair[2] } \
	    if (keys != last) print keys; last = keys; print values }' build/loads/run/loads.txt | column -t
	@test $$(grep -c . build/loads/run/loads.txt) -eq 28 || { echo "make: loads printed too few lines" >&2; exit 1; }
	@! grep -qE "failed|late" build/loads/run/loads.txt || { echo "make: loads has failed points" >&2; exit 1; }

# the plan's sizing targets on the extracted dynamic cells at tt, beside the kit cells, and the
# energy against a hand calculation; apart from make loads, which studies ten loads and judges none
# pc_pcarry_1 is simulated from its schematic until it is extracted with the other dynamic cells.
targets: extract
	$(call run_folder,build/targets/run)
	signoff extract signoff/pilot.toml sg13g2_nand2_1 sg13g2_nor2_1 sg13g2_a21oi_1 sg13g2_o21ai_1 \
	    --to build/targets/kit --out build/targets/extract
	sed 's#^\.include build/extracted/pc_pcarry_1\.spice$$#.include $(PCARRY_NETLIST)#' benches/targets.sp > build/targets/run/targets.sp
	$(call NGSPICE,build/targets/run) build/targets/run/targets.sp > build/targets/run/targets.log 2>&1 || \
	    { tail -n 20 build/targets/run/targets.log; exit 1; }
	@echo "targets: pc_pcarry_1 from $(PCARRY_NETLIST)"
	$(PYTHON) -m pilot.measure.targets build/targets/run/targets.log
	$(PYTHON) -m pilot.measure.energy --netlists build/extracted --log build/targets/run/targets.log pc_ninv_1 pc_pinv_1

# the static cells beside the kit cells of the same function, extracted, at tt: A to Y at
# 25 fF and 300 fF, the energy of a cycle of A at 25 fF and each pin's capacitance
static: extract
	$(call run_folder,build/static/run)
	signoff extract signoff/pilot.toml sg13g2_inv_1 sg13g2_a21oi_1 sg13g2_o21ai_1 \
	    --to build/static/kit --out build/static/kit_extract
	$(call NGSPICE,build/static/run) benches/static.sp > build/static/run/static.log 2>&1 || \
	    { tail -n 20 build/static/run/static.log; exit 1; }
	@! grep -i -E "error|failed|not available|timestep too small" build/static/run/static.log || \
	    { echo "make: ngspice complained on benches/static.sp" >&2; exit 1; }
	@grep -E "^(d|e|cap)_" build/static/run/static.log

# pc_ncarry_1 into pc_pcarry_1 at both corners and three temperatures, one deck a point with
# every vector in sequence; fails on a wrong carry or on a CK high short of the stages' delays.
# pc_pcarry_1 is simulated from its schematic until it is extracted with the other dynamic cells.
RIPPLE_POINTS := tt_m40 tt_25 tt_125 ss_m40 ss_25 ss_125
RIPPLE_LOGS := $(foreach point,$(RIPPLE_POINTS),build/ripple/$(point).log)
PCARRY_NETLIST := $(if $(filter pc_pcarry_1,$(DYNAMIC)),build/extracted,cells)/pc_pcarry_1.spice

ripple: $(RIPPLE_LOGS)
	@echo "ripple: pc_pcarry_1 from $(PCARRY_NETLIST)"
	@for point in $(RIPPLE_POINTS); do grep -E "^ripple (errors|delays|wrong)" build/ripple/$$point.log | sed "s/^ripple/$$point/"; done
	@test $$(cat $(RIPPLE_LOGS) | grep -c "^ripple errors=0 ") -eq $(words $(RIPPLE_POINTS)) || \
	    { echo "make: ripple has wrong carries or points without a result" >&2; exit 1; }
	@cat $(RIPPLE_LOGS) | awk '/^ripple delays/ { for (i = 3; i <= NF; i++) { split($$i, pair, "="); value[pair[1]] = pair[2] } \
	    if (value["ck_high_ps"] < value["rule_ps"]) short = 1 } END { exit short }' || \
	    { echo "make: ripple's CK high is shorter than the stages' summed delays plus 20 %" >&2; exit 1; }

build/ripple/%.log: benches/ripple.sp extract
	$(call run_folder,build/ripple/$*)
	sed -e 's/^\.lib cornerMOSlv\.lib mos_tt$$/.lib cornerMOSlv.lib mos_$(word 1,$(subst _, ,$*))/' \
	    -e 's/^\.lib cornerHBT\.lib hbt_typ$$/.lib cornerHBT.lib hbt_$(if $(filter ss_%,$*),wcs,typ)/' \
	    -e 's/^\.param vdd=1\.2$$/.param vdd=$(if $(filter ss_%,$*),1.08,1.2)/' \
	    -e 's/^\.temp 25$$/.temp $(subst m,-,$(word 2,$(subst _, ,$*)))/' \
	    -e 's#^\.include build/extracted/pc_pcarry_1\.spice$$#.include $(PCARRY_NETLIST)#' \
	    benches/ripple.sp > build/ripple/$*/ripple.sp
	$(call NGSPICE,build/ripple/$*) build/ripple/$*/ripple.sp > $@ 2>&1 || { tail -n 20 $@; exit 1; }
	@! grep -i -E "timestep too small|\berror\b" $@ || { echo "make: ngspice complained on $@" >&2; exit 1; }

# excursions past the rails, and the held output's step at the CK edge, extracted cells
rails: extract
	$(call run_folder,build/rails)
	$(call NGSPICE,build/rails) benches/rails.sp > build/rails/rails.log 2>&1
	! grep -i -E "error|not available" build/rails/rails.log
	grep -E "^rail " build/rails/rails.log

hold-step: extract
	$(call run_folder,build/hold_step)
	$(call NGSPICE,build/hold_step) benches/hold_step.sp > build/hold_step/hold_step.log 2>&1
	! grep -i -E "error|not available" build/hold_step/hold_step.log
	grep -E "^(c_node_ff|ck_fall_step_mv) " build/hold_step/hold_step.log

# a second simulation of the Liberty figures that signoff does not simulate, each judged
# against the committed typical file with its tolerance: pc_ninv_1, pc_ncarry_1,
# pc_pcarry_1 and the internal energy of an arc of pc_a21oi_1, extracted
CHECKED_LIB := lib/pilot_carry_tt_1p20V_25C.lib

define check_deck
	$(call NGSPICE,build/liberty_check) benches/$(1).sp > build/liberty_check/$(1).log 2>&1 || \
	    { tail -n 20 build/liberty_check/$(1).log; echo "make: ngspice failed on benches/$(1).sp" >&2; exit 1; }
endef

liberty-check: extract
	@test -f build/extracted/pc_ncarry_1.spice || \
	    { echo "make: there is no build/extracted/pc_ncarry_1.spice for benches/liberty_check_ncarry.sp" >&2; exit 1; }
	@test -f build/extracted/pc_pcarry_1.spice || \
	    { echo "make: there is no build/extracted/pc_pcarry_1.spice for benches/liberty_check_pcarry.sp" >&2; exit 1; }
	@test -f build/extracted/pc_a21oi_1.spice || \
	    { echo "make: there is no build/extracted/pc_a21oi_1.spice for benches/liberty_check_static.sp" >&2; exit 1; }
	$(call run_folder,build/liberty_check)
	$(PYTHON) -m pilot.timing.liberty_check place $(CHECKED_LIB) build/liberty_check
	$(call check_deck,liberty_check)
	$(call check_deck,liberty_check_ncarry)
	$(call check_deck,liberty_check_pcarry)
	$(call check_deck,liberty_check_static)
	$(call check_deck,liberty_check_edge)
	$(PYTHON) -m pilot.timing.liberty_check judge $(CHECKED_LIB) build/liberty_check

# every dynamic output at the setups and pulse widths of the committed Liberty file of each
# corner, at max_capacitance and the table point of 150 ps, judged by the swing rows where the
# next phase starts
LEVEL_LOGS := $(foreach name,$(LIBS),build/constraint_levels/$(name)/constraint_levels.log)

constraint-levels: $(LEVEL_LOGS)
	@status=0; for name in $(LIBS); do \
	    $(PYTHON) -m pilot.timing.constraint_levels judge lib/$$name.lib build/constraint_levels/$$name || status=1; \
	done; exit $$status

build/constraint_levels/%/constraint_levels.log: benches/constraint_levels.sp lib/%.lib extract
	$(call run_folder,build/constraint_levels/$*)
	$(PYTHON) -m pilot.timing.constraint_levels place lib/$*.lib build/constraint_levels/$*
	sed 's#^\.include build/constraint_levels/figures\.inc$$#.include build/constraint_levels/$*/figures.inc#' \
	    benches/constraint_levels.sp > build/constraint_levels/$*/constraint_levels.sp
	$(call NGSPICE,build/constraint_levels/$*) build/constraint_levels/$*/constraint_levels.sp > $@ 2>&1 || \
	    { tail -n 20 $@; exit 1; }

# OpenROAD places and routes the block, KLayout streams it out with the cells' GDS
block: lef
	rm -rf build/block
	mkdir -p build/block
	DESIGN=$(BLOCK) VERILOG=block/$(BLOCK).v LEF=build/lef/pilot_carry.lef \
	    LIB=lib/pilot_carry_tt_1p20V_25C.lib OUT=build/block \
	    openroad -exit -no_init block/flow.tcl > build/block/flow.log 2>&1 || \
	    { tail -n 20 build/block/flow.log; exit 1; }
	$(PYTHON) -m pilot.block.stream build/block/$(BLOCK).def build/gds build/block/$(BLOCK).gds \
	    --lef $(TECH_LEF) --lef build/lef/pilot_carry.lef
	$(PYTHON) -m pilot.block.blockreport build/block/$(BLOCK).def build/lef/pilot_carry.lef \
	    build/block/flow.log build/block/$(BLOCK).drc.rpt --out build/block/$(BLOCK).rpt

signoff: all rings coupling targets ripple block lib verilog liberty-check constraint-levels
	signoff run signoff/pilot.toml

test: venv
	$(PYTHON) -m pytest -q tests

pending:
	@cat signoff/pending

clean:
	rm -rf build
