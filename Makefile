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

# Recorded long run: transistor two-tone at ss_hot at the high ends of IREF and VCM, where the
# load PMOS has the least margin at the IF peaks
.PHONY: twotone-range
twotone-range: all
	signoff sim signoff/falmix.toml twotone --corner ss_hot --samples 0 -j 1 --at iref=22e-6 --at vcm=0.725 --out build/signoff/twotone-range

# Recorded long runs: gain, op, stb, kick, startup and cm at the crossings of the ranges, on the extracted core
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

# Extracted core with its fingers merged into multi-finger devices, each resistor body's
# capacitance on the heads of its own resistor and any other floating net folded into its
# neighbours: electrically Magic's netlist, with a tenth of the devices and 5 times faster in the
# transients
all: build/extracted/core_merged.spice
build/extracted/core.spice: build/layout/core.gds build/spice/core.spice
	signoff extract -D core_extracted= --out build/signoff/extract signoff/core.toml core

build/extracted/core_merged.spice: build/extracted/core.spice layout/merge_fingers.py
	python3 layout/merge_fingers.py $< $@

# PDHC comparisons: the coupled pair against its gates held at VBA
corner_tt := tt typ typ 27 1.2
corner_ss_cold := ss wcs wcs -40 1.08
corner_ss_hot := ss wcs wcs 85 1.08
corner_ff_hot := ff bcs bcs 85 1.32
corner_ff_cold := ff bcs bcs -40 1.32

# Hold the PDHC gates at VBA: drop the coupling caps and tie the gate nets to VBA
HOLD_PDHC := -e '/^\.subckt pdhc /,/^\.ends/{/cap_cmim/d;s/\<GA[PN]\>/VBA/g}'

build/blocks/pdhc_held.spice: build/xschem/pdhc.spice
	@mkdir -p build/blocks
	sed $(HOLD_PDHC) -e 's/^\.subckt pdhc /.subckt pdhc_held /' $< > $@

build/blocks/.spiceinit:
	@mkdir -p build/blocks
	{ cat $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/.spiceinit; echo 'set num_threads=1'; } > $@

# Set the corner: process, resistor and capacitor sections, temperature and supply
build/blocks/rfpath_pdhc-%.sp: benches/blocks/rfpath_pdhc.sp
	@mkdir -p build/blocks
	set -- $(corner_$*); sed -e "s/mos_tt/mos_$$1/" -e "s/res_typ/res_$$2/" -e "s/cap_typ/cap_$$3/" \
	  -e "s/^\.temp 27/.temp $$4/" -e "s/vdd=1.2/vdd=$$5/" $< > $@

.PHONY: rfpath-pdhc
rfpath-pdhc: all build/blocks/pdhc_held.spice build/blocks/.spiceinit $(CORNERS:%=build/blocks/rfpath_pdhc-%.sp)
	@for corner in $(CORNERS); do \
	  echo "rfpath-pdhc: $$corner"; \
	  (cd build/blocks && ngspice -b rfpath_pdhc-$$corner.sp > rfpath_pdhc-$$corner.log 2>&1) || exit 1; \
	  grep -E '^(small_)?(coupled|held|pdhc|gmid|vb|vba|lo_swing|vx)' build/blocks/rfpath_pdhc-$$corner.log; \
	done

# Whole-mixer two-tone at tt with the PDHC gates held at VBA, from a derived core netlist
build/nopdhc/core.spice: build/spice/core.spice
	@mkdir -p build/nopdhc
	sed $(HOLD_PDHC) $< > $@
	grep -q 'XM1a XP VBA VSS' $@

build/nopdhc/falmix.toml: signoff/falmix.toml
	@mkdir -p build/nopdhc
	sed 's|^schematic = "build/spice/core.spice"|schematic = "build/nopdhc/core.spice"|' $< > $@
	grep -q 'build/nopdhc/core.spice' $@

# Both two-tones run on the schematic core, because the drawn core has its PDHC coupled
.PHONY: twotone-nopdhc twotone-pdhc-schematic twotone-compare
twotone-pdhc-schematic: all
	signoff sim signoff/falmix.toml twotone --corner tt --schematic --out build/signoff/twotone-pdhc-schematic

twotone-nopdhc: all build/nopdhc/core.spice build/nopdhc/falmix.toml
	signoff sim build/nopdhc/falmix.toml twotone --corner tt --schematic --out build/signoff/twotone-nopdhc

# Compare by output IP3, which ranks IM3 at equal IF output
twotone-compare: twotone-pdhc-schematic twotone-nopdhc
	python3 benches/blocks/twotone_oip3.py build/signoff/twotone-pdhc-schematic build/signoff/twotone-nopdhc

# Behavioural model, compiled for ngspice
.PHONY: model model-check
all: build/model/falmix.osdi
model: build/model/falmix.osdi

build/model/falmix.osdi: model/falmix.va
	@mkdir -p build/model
	openvaf $< -o $@

build/model/.spiceinit:
	@mkdir -p build/model
	echo 'set num_threads=1' > $@

# Smoke run of the model in the whole-mixer drive, then its checks against closed forms
model-check: build/model/falmix.osdi build/model/.spiceinit
	cp benches/blocks/model_check.sp build/model/
	cd build/model && ngspice -b model_check.sp > model_check.log 2>&1
	grep -E '^ifcm_mean_v' build/model/model_check.log
	python3 benches/blocks/model_check.py

# Datasheet plots from the records of the last `signoff run signoff/falmix.toml`. Only the model
# runs here (its two-tones at tt, in build/datasheet), never a transistor bench.
.PHONY: datasheet
datasheet: build/model/falmix.osdi
	python3 doc/plots.py

# Wiring check: op and trim on signoff's RC extraction of the core against the C extraction at
# the worst corners, recorded and kept out of CI
.PHONY: rc-check
rc-check: all
	python3 benches/rccheck.py

# Recorded long run: the gain transient on the RC extraction at ff_hot, one run at a time, with
# a time-out nine times the sign-off's because it runs for about an hour
.PHONY: rc-gain
rc-gain: all
	python3 benches/rccheck.py --configs-only --patience 9
	signoff sim -j 1 build/rc/falmix_rc.toml gain --corner ff_hot --samples 0 --at vdd=1.32 --at iref=20e-6 --at vcm=0.7 --out build/rc/gain-ff_hot

# Recorded long run: the trim search on the transistors of the 10 mismatch samples beside the
# model's code, four ngspice at a time, reusing the runs kept in build/trim-transistors/cache
TRIM_JOBS ?= 2
NGSPICE_SLOTS ?= 4

.PHONY: trim-transistors
trim-transistors: all
	FALMIX_NGSPICE_SLOTS=$(NGSPICE_SLOTS) signoff sim -j $(TRIM_JOBS) signoff/falmix.toml trimtransistors --corner tt --samples 10 --out build/signoff/trim-transistors
	python3 benches/trimtransistors.py --table

# Recorded long run: transistor gain through compression at tt and ss_hot, its P1dB beside the model's
.PHONY: p1db-transistors
p1db-transistors: all
	signoff sim -j 2 signoff/falmix.toml p1dbtransistors --corner tt,ss_hot --out build/signoff/p1db-transistors
