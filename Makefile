PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PDK ?= sky130A
export PDK
PYTHON_EXE ?= python3

# the model's packages, in a virtual environment under build/
VENV := build/venv
PYTHON := $(VENV)/bin/python

LEAVES := ota cmfb caps bootstrap comparator refsw clkbuf bias mdac_caps dacsw threshold
NETLISTS := $(LEAVES:%=build/xschem/%.spice)

# the correction logic as benches/correction_cosim.spice loads it into ngspice
COSIM := build/rtl/correction_cosim.vvp

.PHONY: all netlists test pipeline residue signoff crossings clean venv datasheet
.PHONY: layout layout-png core-wires stage-wires mdac-offset
.PHONY: rtl-check

all: pipeline

netlists: $(NETLISTS)

# main job: the two stages and the correction logic at the typical corner, the S/H's blocks drawn
# and extracted
pipeline: netlists layout venv $(COSIM)
	signoff sim signoff/mdac.toml pipeline --corner tt

residue: netlists layout venv
	signoff sim signoff/tayres.toml residue --corner tt

# every configuration in signoff/, whole; only SIGNOFF PASS is signed off. The two large configurations
# (the S/H's and the second stage's) run in the background with a run on every core each, while the
# small ones run beside them two runs at a time, one configuration after another.
CORES := $(shell nproc)
SMALL_CORES := $(if $(filter 1 2,$(CORES)),1,2)
LARGE_CORES := $(CORES)
LARGE_CONFIGS := signoff/tayres.toml signoff/mdac.toml
SMALL_CONFIGS := $(filter-out $(LARGE_CONFIGS) %.limits.toml,$(wildcard signoff/*.toml))

test: netlists layout venv $(COSIM)
	@status=0; $(PYTHON) -m pytest tests -q -rxX || status=1; \
	for config in $(LARGE_CONFIGS); do \
		name=$$(basename $$config .toml); rm -f build/signoff-$$name.log build/signoff-$$name.status; \
		( signoff run $$config -j $(LARGE_CORES) > build/signoff-$$name.log 2>&1; \
		  echo $$? > build/signoff-$$name.status ) & \
	done; \
	for config in $(SMALL_CONFIGS); do \
		signoff run $$config -j $(SMALL_CORES) || status=1; \
	done; \
	wait; \
	for config in $(LARGE_CONFIGS); do \
		name=$$(basename $$config .toml); cat build/signoff-$$name.log; \
		test "$$(cat build/signoff-$$name.status 2>/dev/null)" = 0 || status=1; \
	done; \
	echo "open items (signoff/pending):"; grep -v '^\s*#' signoff/pending | grep -v '^\s*$$' || true; \
	exit $$status

# outside CI: the two stages at tt with 5 mV planted at the input of the second stage's OTA, in a copy
# of the tree; its sample lines against those of `make pipeline` show what the offset moves
mdac-offset: netlists layout $(COSIM)
	rm -rf build/offset && mkdir -p build/offset/build
	git ls-files | tar -cf - -T - | tar -xf - -C build/offset
	cp -r build/xschem build/layout build/rtl build/offset/build/
	patch -d build/offset -p1 < tests/cases/mdac_ota_offset.patch
	cd build/offset && signoff sim signoff/mdac.toml pipeline --corner tt

# outside CI: each block's shortest bench at the crossings of the ranges, recorded in doc/crossings.rst
crossings: netlists layout
	python3 benches/crossings.py

venv: $(VENV)/installed

$(VENV)/installed: model/requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r model/requirements.txt
	@touch $@

build/xschem/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc -o $(@D) -N $(@F) $<
	@test -s $@

# the drawn blocks, from the kit's device generators, with the kit's Magic set-up
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc

# one script a drawn block, each sourcing layout/draw.tcl
DRAWN := $(filter-out draw tayres,$(basename $(notdir $(wildcard layout/*.tcl))))

layout: $(DRAWN:%=build/layout/%.gds) build/layout/tayres.gds

build/layout/%.gds: layout/%.tcl layout/draw.tcl
	@mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null
	@test -s $@

# the stage places the drawn blocks and writes its abstract view beside its GDS
build/layout/tayres.gds: layout/tayres.tcl layout/draw.tcl $(DRAWN:%=build/layout/%.gds)
	@mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/tayres.tcl </dev/null
	@test -s $@ && test -s build/layout/tayres.lef

# the extraction's capacitances for the stage that the loop and noise benches open (row wires_in_step)
core-wires: netlists layout
	signoff sim signoff/core.toml coupling --corner tt
	python3 layout/wires.py build/signoff/core.sim.coupling/spec/coupling/tt/cells.spice --write benches/core_wires.spice

# the drawn stage's wiring between its blocks, for the decks of signoff/tayres.toml (row stage_wires_in_step)
stage-wires: build/layout/tayres.gds
	python3 layout/stage_wires.py --write benches/stage_wires.spice

# the datasheet's plots, each from a fresh run of the bench that its caption names
datasheet: netlists layout venv
	signoff sim signoff/tayres.toml agreement --corner tt
	signoff sim signoff/tayres.toml step --samples 0
	signoff sim signoff/tayres.toml model --corner ss_hot
	signoff sim signoff/tayres.toml noise --corner tt
	$(PYTHON) doc/plots.py
	$(PYTHON_EXE) layout/png.py build/layout/core.gds doc/core_layout.png
	$(PYTHON_EXE) layout/png.py build/layout/tayres.gds doc/stage_layout.png --blocks

layout-png: build/layout/core.gds build/layout/tayres.gds
	$(PYTHON_EXE) layout/png.py build/layout/core.gds doc/core_layout.png
	$(PYTHON_EXE) layout/png.py build/layout/tayres.gds doc/stage_layout.png --blocks

$(COSIM): rtl/correction.sv rtl/correction_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

# the correction logic outside signoff: the Verilog that benches/correction_cosim.spice loads, both
# Icarus benches, the harness on known codes and a synthesis. The check deck runs in build/rtl with
# $ROOT made relative, since ngspice lowers the case of a path in sim_args.
rtl-check: venv $(COSIM)
	SIGNOFF_DIR=build/rtl $(PYTHON) -m model.correction_bench correction
	SIGNOFF_DIR=build/rtl $(PYTHON) -m model.correction_bench reset
	sed 's|$$ROOT|../..|g' benches/correction_cosim.spice > build/rtl/correction_cosim.spice
	cp benches/correction_cosim_check.sp build/rtl/
	cd build/rtl && timeout 300 ngspice -b correction_cosim_check.sp > correction_cosim_check.log 2>&1
	grep -x 'cosim_errors = 0' build/rtl/correction_cosim_check.log
	yosys -q -l build/rtl/synth.log -p "read_slang rtl/correction.sv; synth -top correction; stat"
	grep -E '^ +[0-9]+ +cells$$' build/rtl/synth.log | tail -1

clean:
	rm -rf build
