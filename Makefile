# falmix build

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK = ihp-sg13g2

LEAVES := rfin gm pdhc quad load lobuf cmfb bias
XSCHEM_OPTS := -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory; set top_is_subckt 1'

NETLISTS := $(LEAVES:%=build/xschem/%.spice)

.PHONY: all netlist test clean
all: netlist build/spice/core.spice

netlist: $(NETLISTS)

# Netlist one leaf at a time: parallel xschem runs can truncate netlists.
.NOTPARALLEL:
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

# Recorded long runs: one transistor two-tone at a named corner
twotone-%: all
	signoff sim signoff/falmix.toml twotone --corner $* --out build/signoff/twotone-$*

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

# Gain deck for the extracted core. Its PDHC current probe names a schematic device,
# which extraction renumbers, so those lines are left out and the includes re-rooted.
all: build/benches/gain_core.sp
build/benches/gain_core.sp: benches/gain.sp
	@mkdir -p build/benches
	sed -e '1s/$$/, extracted core/' -e '/pdhc/d' -e 's|^\.include \([^/]\)|.include ../../benches/\1|' $< > $@
