PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PDK ?= sky130A
export PDK

LEAVES := ota cmfb caps bootstrap comparator refsw clkbuf bias
NETLISTS := $(LEAVES:%=build/xschem/%.spice)

.PHONY: all netlists test residue clean

all: residue

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc -o $(@D) -N $(@F) $<
	@test -s $@

clean:
	rm -rf build
