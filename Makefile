CELLS := integrator_ox integrator_red mirror_1124 mirror_11 mirror_14 pair_10 route_100 ota_ox ota_red loop_bias loop_ox loop_red
BENCHES := integrate reset trim stability hold noise loops settle
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
CONFIG := signoff/frontend.toml

export PDK := ihp-sg13g2
export OMP_NUM_THREADS := 1

.PHONY: all layout netlist benches extract signoff budget check test test-merge test-rings test-centroid test-shield test-side-channel test-budget test-sizing test-analysis test-tolerance test-trim-steps test-rebuild rings centroids shields crossings injection oneway sizing amplifiers loopmodel behavioural clean trnoise

all: layout netlist benches signoff

layout: $(CELLS:%=build/gds/%.gds)

build/gds/%.gds: layout/%.tcl $(wildcard layout/lib/*.tcl)
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
	mkdir -p build/gds build/mag
	$(MAGIC) $< < /dev/null > build/$*.layout.log 2>&1 || { tail -20 build/$*.layout.log; exit 1; }
	@test -s $@ || { echo "no GDS written for $*"; exit 1; }

# the loops place the built integrator and OTA as subcells
build/gds/loop_ox.gds: build/gds/integrator_ox.gds build/gds/ota_ox.gds
build/gds/loop_red.gds: build/gds/integrator_red.gds build/gds/ota_red.gds

netlist: $(CELLS:%=build/netlist/%.spice)

# the loops' netlists carry their subcells' schematics
build/netlist/loop_ox.spice: xschem/integrator_ox.sch xschem/ota_ox.sch xschem/ota_ox.sym
build/netlist/loop_red.spice: xschem/integrator_red.sch xschem/ota_red.sch xschem/ota_red.sym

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

test: test-rings test-merge test-centroid test-shield test-side-channel test-budget test-sizing test-analysis test-tolerance test-trim-steps test-rebuild rings centroids shields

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
	layout/check_ring -n build/mag/ota_ox.mag vdd pair_0_0 pair_0_1 pair_0_2 pair_0_3 pair_0_4 pair_0_5 pair_0_6 pair_0_7 pair_0_8 pair_0_9 pair_1_0 pair_1_1 pair_1_2 pair_1_3 pair_1_4 pair_1_5 pair_1_6 pair_1_7 pair_1_8 pair_1_9
	layout/check_ring build/mag/ota_ox.mag vss mirror_0_0 mirror_0_1 mirror_0_2 mirror_0_3 mirror_1_0 mirror_1_1 mirror_1_2 mirror_1_3
	layout/check_ring -n build/mag/ota_ox.mag a cascode_0_0 cascode_0_1 cascode_0_2 cascode_0_3
	layout/check_ring build/mag/ota_ox.mag vss settle_0_0 settle_0_1 settle_0_2
	layout/check_ring -n build/mag/ota_ox.mag gate buffer_0_0 buffer_0_1 buffer_0_2 buffer_0_3
	layout/check_ring build/mag/ota_ox.mag vss lead_0_0 lead_0_1 lead_0_2 lead_0_3 lead_0_4 lead_0_5 lead_0_6 lead_0_7 lead_0_8 lead_1_0 lead_1_1 lead_1_2 lead_1_3 lead_1_4 lead_1_5 lead_1_6 lead_1_7 lead_1_8 lead_2_0 lead_2_1 lead_2_2 lead_2_3 lead_2_4 lead_2_5 lead_2_6 lead_2_7 lead_2_8
	layout/check_ring -n build/mag/ota_ox.mag vdd detector_0_0 detector_0_1 detector_0_2
	layout/check_ring build/mag/ota_ox.mag vss sink_0_0 sink_0_1 sink_0_2
	layout/check_ring -n build/mag/ota_ox.mag vdd bias_0_0 bias_0_1 bias_0_2 bias_0_3 bias_0_4 bias_0_5 bias_1_0 bias_1_1 bias_1_2 bias_1_3 bias_1_4 bias_1_5 bias_2_0 bias_2_1 bias_2_2 bias_2_3 bias_2_4 bias_2_5 bias_3_0 bias_3_1 bias_3_2 bias_3_3 bias_3_4 bias_3_5
	layout/check_ring build/mag/ota_ox.mag vss diode_0_0 diode_0_1 diode_0_2
	layout/check_ring -n build/mag/ota_red.mag vdd pair_0_0 pair_0_1 pair_0_2 pair_0_3 pair_0_4 pair_0_5 pair_0_6 pair_0_7 pair_1_0 pair_1_1 pair_1_2 pair_1_3 pair_1_4 pair_1_5 pair_1_6 pair_1_7
	layout/check_ring build/mag/ota_red.mag vss mirror_0_0 mirror_0_1 mirror_0_2 mirror_0_3 mirror_1_0 mirror_1_1 mirror_1_2 mirror_1_3
	layout/check_ring build/mag/ota_red.mag vss follower_0_0 follower_0_1 follower_0_2 follower_0_3 follower_1_0 follower_1_1 follower_1_2 follower_1_3
	layout/check_ring build/mag/ota_red.mag vss sink_0_0 sink_0_1 sink_0_2 sink_0_3 sink_0_4 sink_1_0 sink_1_1 sink_1_2 sink_1_3 sink_1_4
	layout/check_ring -n build/mag/ota_red.mag a cascode_0_0 cascode_0_1 cascode_0_2 cascode_0_3 cascode_0_4 cascode_0_5
	layout/check_ring -n build/mag/ota_red.mag vdd detector_0_0 detector_0_1 detector_0_2 detector_0_3
	layout/check_ring build/mag/ota_red.mag vss lead_0_0 lead_0_1 lead_0_2 lead_0_3 lead_0_4 lead_0_5 lead_0_6 lead_0_7 lead_0_8 lead_0_9 lead_1_0 lead_1_1 lead_1_2 lead_1_3 lead_1_4 lead_1_5 lead_1_6 lead_1_7 lead_1_8 lead_1_9 lead_2_0 lead_2_1 lead_2_2 lead_2_3 lead_2_4 lead_2_5 lead_2_6 lead_2_7 lead_2_8 lead_2_9
	layout/check_ring build/mag/ota_red.mag vss copy_0_0 copy_0_1 copy_0_2 copy_0_3 copy_0_4 copy_0_5 copy_0_6 copy_0_7 copy_1_0 copy_1_1 copy_1_2 copy_1_3 copy_1_4 copy_1_5 copy_1_6 copy_1_7 copy_2_0 copy_2_1 copy_2_2 copy_2_3 copy_2_4 copy_2_5 copy_2_6 copy_2_7
	layout/check_ring -n build/mag/ota_red.mag vdd bias_0_0 bias_0_1 bias_0_2 bias_0_3 bias_0_4 bias_0_5 bias_0_6 bias_0_7 bias_0_8 bias_0_9 bias_0_10 bias_1_0 bias_1_1 bias_1_2 bias_1_3 bias_1_4 bias_1_5 bias_1_6 bias_1_7 bias_1_8 bias_1_9 bias_1_10 bias_2_0 bias_2_1 bias_2_2 bias_2_3 bias_2_4 bias_2_5 bias_2_6 bias_2_7 bias_2_8 bias_2_9 bias_2_10
	layout/check_ring build/mag/ota_red.mag vss shifter_0_0 shifter_0_1 shifter_0_2
	layout/check_ring -n build/mag/ota_red.mag vdd settle_0_0 settle_0_1 settle_0_2
	layout/check_ring -n build/mag/ota_red.mag vdd load_0_0 load_0_1 load_0_2
	layout/check_ring build/mag/loop_bias.mag vss r0 r1 r2 r3 ms n0_0 n0_1 n0_2 n0_3 n0_4 n0_5 n0_6 n0_7
	layout/check_ring -n build/mag/loop_bias.mag vdd mpu p0_0 p0_1 p0_2 p0_3
	layout/check_ring build/mag/loop_ox.mag vss xint xota
	layout/check_ring build/mag/loop_red.mag vss xint xota

# common centroid of the built arrays
centroids: layout
	layout/check_centroid build/mag/mirror_1124.mag d0 d1 d2 d3
	layout/check_centroid build/mag/mirror_11.mag d0 d1
	layout/check_centroid build/mag/mirror_14.mag d0 d1
	layout/check_centroid build/mag/pair_10.mag d1 d2
	layout/check_centroid -array pair_ build/mag/ota_ox.mag a o
	layout/check_centroid -array mirror_ build/mag/ota_ox.mag d1 o
	layout/check_centroid -array lead_ build/mag/ota_ox.mag r x y
	layout/check_centroid -array bias_ build/mag/ota_ox.mag tail r d1 gate
	layout/check_centroid -array pair_ build/mag/ota_red.mag a gate
	layout/check_centroid -array mirror_ build/mag/ota_red.mag d1 gate
	layout/check_centroid -array follower_ build/mag/ota_red.mag sset swe
	layout/check_centroid -array sink_ build/mag/ota_red.mag sset swe sc
	layout/check_centroid -array lead_ build/mag/ota_red.mag r x y
	layout/check_centroid -array copy_ build/mag/ota_red.mag s t
	layout/check_centroid -array bias_ build/mag/ota_red.mag tail r d1 t
	layout/check_centroid -array n build/mag/loop_bias.mag bn bp x
	layout/check_centroid -array p build/mag/loop_bias.mag bp bn

test-shield:
	tests/check_shield/run

test-side-channel:
	tests/side_channel/run

test-budget:
	tests/budget/run

test-trim-steps:
	tests/trim_steps/run

test-analysis:
	tests/analysis/run

# a clean build of the loops, then rebuilds after only their amplifiers or
# integrators changed, in a copy under build/tests/rebuild
test-rebuild:
	tests/rebuild/run

shields: layout
	layout/check_shield build/mag/route_100.mag in vss

CROSSINGS := fast_hot_low slow_cold_passives_low fast_hot_passives_high slow_fast_hot fast_slow_cold

# the integrator benches and the shortest loop bench at every crossing, then fail if any row missed
crossings: layout netlist benches extract
	status=0; \
	for corner in $(CROSSINGS); do \
		for bench in integrate reset trim loops; do \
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

# loop noise from .noise against a transient-noise run, schematic, typical corner only, outside CI
TRNOISE := trnoise_loops.inc trnoise_sources.sp trnoise.sp

build/netlist/loop_ox.spice: xschem/integrator_ox.sch xschem/integrator_ox.sym xschem/ota_ox.sch xschem/ota_ox.sym
build/netlist/loop_red.spice: xschem/integrator_red.sch xschem/integrator_red.sym xschem/ota_red.sch xschem/ota_red.sym

# ngspice takes its thread count from num_threads, not from OMP_NUM_THREADS
trnoise: build/netlist/loop_bias.spice build/netlist/loop_ox.spice build/netlist/loop_red.spice $(TRNOISE:%=benches/%)
	mkdir -p build/trnoise
	rm -f build/trnoise/sources.sp
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/trnoise/
	echo 'set num_threads=1' >> build/trnoise/.spiceinit
	cp $(TRNOISE:%=benches/%) build/trnoise/
	cd build/trnoise && ngspice -b trnoise_sources.sp > trnoise_sources.log 2>&1 || { tail trnoise_sources.log; exit 1; }
	cd build/trnoise && ngspice -b trnoise.sp > trnoise.log 2>&1 || { tail trnoise.log; exit 1; }
	@! grep -H 'rror' build/trnoise/trnoise_sources.log build/trnoise/trnoise.log
	@! grep -hE '^[a-z][a-z0-9_]* = ' build/trnoise/trnoise_sources.log build/trnoise/trnoise.log | grep -vE ' = -?[0-9.]+([eE][-+]?[0-9]+)?$$'
	grep -hE '^[a-z][a-z0-9_]* = ' build/trnoise/trnoise_sources.log build/trnoise/trnoise.log

# hand sizing on the kit models, all three corners and 40 mismatch samples, outside CI
sizing:
	mkdir -p build/sizing
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/sizing/
	echo 'set num_threads=1' >> build/sizing/.spiceinit
	tclsh analysis/sizing/sizing.tcl build/sizing > build/sizing/tables.md || { tail build/sizing/tables.md; exit 1; }
	cat build/sizing/tables.md

# loop amplifiers on their schematics, three corners and the weak-OTA sizes, outside CI
amplifiers: netlist
	mkdir -p build/amplifiers
	tclsh analysis/loops/amplifiers.tcl build/netlist build/amplifiers > build/amplifiers/tables.md || { tail build/amplifiers/tables.md; exit 1; }
	cat build/amplifiers/tables.md

# hand loop model on the figures of make amplifiers, over the Randles ranges, outside CI
AMPLIFIER_FIGURES := build/amplifiers/figures.txt

loopmodel: $(AMPLIFIER_FIGURES)
	mkdir -p build/loopmodel
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/loopmodel/
	echo 'set num_threads=1' >> build/loopmodel/.spiceinit
	tclsh analysis/loops/loopmodel.tcl $(AMPLIFIER_FIGURES) build/loopmodel > build/loopmodel/tables.md || { tail build/loopmodel/tables.md; exit 1; }
	cat build/loopmodel/tables.md

$(AMPLIFIER_FIGURES):
	@echo "no amplifier figures in $@; run make amplifiers first"
	@exit 1

test-sizing:
	tests/sizing/run

# ideal conversions against the generated clock and ramps, both channels
behavioural:
	tclsh analysis/ideal_conversion.tcl build/behavioural/200p 200p
	tclsh analysis/ideal_conversion.tcl build/behavioural/2n 2n
