CELLS := integrator_ox integrator_red mirror_1124 mirror_11 mirror_14 pair_10 route_100
# cells whose layouts are still being drawn: netlisted, not yet laid out or extracted
DRAWING := loop_bias ota_ox ota_red loop_ox loop_red
BENCHES := integrate reset trim stability hold noise loops
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
CONFIG := signoff/frontend.toml

export PDK := ihp-sg13g2
export OMP_NUM_THREADS := 1

.PHONY: all layout netlist benches extract signoff budget check test test-merge test-rings test-centroid test-shield test-budget test-sizing test-analysis test-tolerance test-trim-steps rings centroids shields crossings injection oneway sizing behavioural clean

all: layout netlist benches signoff

layout: $(CELLS:%=build/gds/%.gds)

build/gds/%.gds: layout/%.tcl $(wildcard layout/lib/*.tcl)
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
	mkdir -p build/gds build/mag
	$(MAGIC) $< < /dev/null > build/$*.layout.log 2>&1 || { tail -20 build/$*.layout.log; exit 1; }
	@test -s $@ || { echo "no GDS written for $*"; exit 1; }

netlist: $(CELLS:%=build/netlist/%.spice) $(DRAWING:%=build/netlist/%.spice)

# xschem exits 0 without a netlist where HOME has no .xschem
build/netlist/%.spice: xschem/%.sch xschem/%.sym
	mkdir -p build/netlist $(HOME)/.xschem
	rm -f $@
	cd xschem && xschem -n -s -q -x --rcfile xschemrc --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o ../build/netlist -N $*.spice $*.sch > ../build/$*.netlist.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $*"; exit 1; }

# testbench decks netlisted from xschem; the schematics of the cells come in
# too, and the sign-off drops them for the extracted netlists
benches: $(BENCHES:%=build/benches/%.sp)

build/benches/%.sp: xschem/tb_%.sch $(wildcard xschem/*.sym) $(wildcard xschem/*.sch)
	mkdir -p build/benches $(HOME)/.xschem
	rm -f $@
	cd xschem && xschem -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory' \
		-o ../build/benches -N $*.sp tb_$*.sch > ../build/tb_$*.netlist.log 2>&1
	@grep -q '^\.endc' $@ || { echo "xschem wrote no control block for tb_$*"; exit 1; }

# the kit's extraction with parallel MIM units merged; the sign-off simulates it
extract: $(CELLS:%=build/merged/%.spice)

build/merged/%.spice: build/gds/%.gds build/netlist/%.spice layout/merge_mim.tcl
	signoff extract signoff/extract.toml $* > build/$*.extract.log 2>&1 || { tail -20 build/$*.extract.log; exit 1; }
	tclsh layout/merge_mim.tcl build/extracted/$*.spice $@

signoff: layout netlist benches extract
	signoff run $(CONFIG)

check: test signoff
	$(MAKE) budget

# corners whose budget miss stands in signoff/pending as parcel:budget:CORNER
LISTED := $(shell sed -n 's/^parcel:budget:\([a-z0-9_]*\)[[:space:]].*/\1/p' signoff/pending | paste -sd, -)
VALUES := build/signoff/frontend/spec/values.csv

budget: $(VALUES)
	tclsh analysis/budget.tcl --listed "$(LISTED)" $(VALUES)

$(VALUES):
	@echo "no sign-off figures in $(VALUES); run make signoff first"
	@exit 1

test: test-rings test-merge test-centroid test-shield test-budget test-sizing test-analysis test-tolerance test-trim-steps rings centroids shields

test-merge:
	tests/merge_mim/run

test-tolerance:
	tests/tolerance/run

test-rings:
	tests/check_ring/run

test-centroid:
	tests/check_centroid/run

rings: layout
	layout/check_ring build/mag/integrator_ox.mag vss mcas mrst mdum
	layout/check_ring build/mag/integrator_red.mag vss mcas mrst mdum
	layout/check_ring build/mag/mirror_1124.mag vss u0_0 u0_1 u0_2 u0_3 u0_4 u0_5 u0_6 u0_7 u0_8 u0_9
	layout/check_ring build/mag/mirror_11.mag vss u0_0 u0_1 u0_2 u0_3 u1_0 u1_1 u1_2 u1_3
	layout/check_ring -n build/mag/mirror_14.mag vdd u0_0 u0_1 u0_2 u0_3 u0_4 u0_5 u0_6
	layout/check_ring build/mag/pair_10.mag vss u0_0 u0_1 u0_2 u0_3 u1_0 u1_1 u1_2 u1_3
	layout/check_ring build/mag/route_100.mag vss min

# common centroid of the built arrays
centroids: layout
	layout/check_centroid build/mag/mirror_1124.mag d0 d1 d2 d3
	layout/check_centroid build/mag/mirror_11.mag d0 d1
	layout/check_centroid build/mag/mirror_14.mag d0 d1
	layout/check_centroid build/mag/pair_10.mag d1 d2

test-shield:
	tests/check_shield/run

test-budget:
	tests/budget/run

test-trim-steps:
	tests/trim_steps/run

test-analysis:
	tests/analysis/run

shields: layout
	layout/check_shield build/mag/route_100.mag in vss

CROSSINGS := fast_hot_low slow_cold_passives_low fast_hot_passives_high slow_fast_hot fast_slow_cold

# every bench at every crossing, then fail if any row missed
crossings: layout netlist benches extract
	status=0; \
	for corner in $(CROSSINGS); do \
		for bench in integrate reset trim stability hold noise loops; do \
			signoff sim $(CONFIG) $$bench --corner $$corner || status=1; \
		done; \
	done; \
	exit $$status

clean:
	rm -rf build spec

# bare reset switch against equation 3.9, typical corner only
injection:
	mkdir -p build/injection
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/injection/
	cp benches/injection.sp build/injection/
	cd build/injection && ngspice -b injection.sp > injection.log 2>&1 || { tail injection.log; exit 1; }
	grep -E '^(vth|red|ox)_.* = ' build/injection/injection.log

# electrodes on the wrong side with the cascodes cut off, typical corner only
oneway: extract
	mkdir -p build/oneway
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/oneway/
	cp benches/oneway.sp build/oneway/
	cd build/oneway && ngspice -b oneway.sp > oneway.log 2>&1 || { tail oneway.log; exit 1; }
	grep -E '^(ox|red)_(rate_mv_s|return_s) = ' build/oneway/oneway.log

# hand sizing on the kit models, all three corners and 40 mismatch samples, outside CI
sizing:
	mkdir -p build/sizing
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/sizing/
	tclsh analysis/sizing/sizing.tcl build/sizing > build/sizing/tables.md || { tail build/sizing/tables.md; exit 1; }
	cat build/sizing/tables.md

test-sizing:
	tests/sizing/run

# ideal conversions against the generated clock and ramps, both channels
behavioural:
	tclsh analysis/ideal_conversion.tcl build/behavioural/200p 200p
	tclsh analysis/ideal_conversion.tcl build/behavioural/2n 2n
