PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PDK ?= sky130A
export PDK

LEAVES := ota cmfb caps bootstrap comparator refsw clkbuf bias
NETLISTS := $(LEAVES:%=build/xschem/%.spice)

.PHONY: all netlists test residue signoff clean

all: residue

netlists: $(NETLISTS)

# main job: the residue bench at the typical corner
residue: netlists
	signoff sim signoff/tayres.toml residue --corner tt

# every configuration in signoff/, whole; only SIGNOFF PASS is signed off
test: netlists
	@status=0; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
		signoff run $$config || status=1; \
	done; \
	echo "open items (signoff/pending):"; grep -v '^\s*#' signoff/pending | grep -v '^\s*$$' || true; \
	exit $$status

build/xschem/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc -o $(@D) -N $(@F) $<
	@test -s $@

clean:
	rm -rf build
