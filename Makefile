# falmix build

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK = ihp-sg13g2

LEAVES := rfin gm pdhc quad load lobuf cmfb bias
XSCHEM_OPTS := -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory; set top_is_subckt 1'

NETLISTS := $(LEAVES:%=build/xschem/%.spice)

.PHONY: all netlist test clean crossings twotone-all
all: netlist build/spice/core.spice

netlist: $(NETLISTS)

# Netlist one leaf at a time: parallel xschem runs can truncate netlists.
.NOTPARALLEL: all netlist build/spice/core.spice build/extracted/core.spice
build/xschem/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	cd xschem && xschem $(XSCHEM_OPTS) -o ../build/xschem -N $*.spice $*.sch
	@grep -q '^\.ends' $@ || { echo "netlist $@ is incomplete"; rm -f $@; exit 1; }

# Core cell: hand-written top plus its drawn leaves, in one file for signoff.
build/spice/core.spice: spice/core.spice build/xschem/gm.spice build/xschem/pdhc.spice build/xschem/quad.spice build/xschem/load.spice
	@mkdir -p build/spice
	cat $^ > $@

test:
	python3 -m pytest -v tests

clean:
	rm -rf build

# Recorded long runs: one transistor two-tone at a named corner, or all five, two at a time
CORNERS := tt ss_cold ss_hot ff_hot ff_cold

twotone-all: all
	$(MAKE) -j2 --no-print-directory $(CORNERS:%=twotone-%)

twotone-%: all
	signoff sim signoff/falmix.toml twotone --corner $* --out build/signoff/twotone-$*

# Recorded long runs: gain, op, stb and kick at the crossings of the ranges
crossings: all
	python3 benches/crossings.py --jobs 2

# Drawn core: Magic generators, then EXTBlock over the rppd bodies
PYTHON_EXE ?= python3
MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout
all: build/layout/core.gds
layout: build/layout/core.gds

build/layout/core.gds: layout/core.tcl layout/extblock.py
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/core.tcl < /dev/null > build/layout/core.log 2>&1
	@test -s $@ || { echo "magic wrote no $@; see build/layout/core.log"; exit 1; }
	$(PYTHON_EXE) layout/extblock.py $@

# Picture of the drawn core, committed
doc/core.png: build/layout/core.gds layout/snapshot.py
	$(PYTHON_EXE) layout/snapshot.py $< $@ 900

# Extracted core with its fingers merged into multi-finger devices: the same devices and
# capacitances as Magic's netlist in a tenth of the device count, which the transients need
all: build/extracted/core_merged.spice
build/extracted/core.spice: build/layout/core.gds build/spice/core.spice
	signoff extract -D core_extracted= --out build/signoff/extract signoff/core.toml core

build/extracted/core_merged.spice: build/extracted/core.spice layout/merge_fingers.py
	python3 layout/merge_fingers.py $< $@
