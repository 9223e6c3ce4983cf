# mendrange front end

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
cores := $(shell nproc)

.DELETE_ON_ERROR:

# netlists

# Port order of every leaf cell, as front_end wires them. A cell without a list fails.
ports_input_mirror := vdd vss pd vgn vout vsh mid vbp legdrive leggate
ports_level_follower := vdd vss vbp in out
ports_current_filter := vdd vss vgn vout
ports_offset_servo := vdd vss vout vgn trim vbp
ports_output_buffer := vdd vss vp vn out vbp
ports_bias_reference := vdd ibias vbp

schematics := $(wildcard xschem/*.sch)
netlists := $(patsubst xschem/%.sch,build/netlists/%.spice,$(schematics))

.PHONY: netlists
netlists: $(netlists) build/netlists/front_end.spice

# the drawn top's schematic: every leaf, the core and the top, in one file
build/netlists/front_end.spice: $(netlists) spice/front_end_core.spice spice/front_end_top.spice
	cat $^ > $@

# xschem exits non-zero on an undriven net. Undo stays in memory because runs
# in parallel sharing ~/.xschem can exit 1 with no netlist or a cut one.
# PDK is set here because the kit's xschemrc builds paths from it, and the
# environment may name another kit.
build/netlists/%.spice: xschem/%.sch
	@mkdir -p "$(HOME)/.xschem" $(@D)
	@test -n "$(ports_$*)" || { echo "$<: no port list for $* in the Makefile"; exit 1; }
	PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
		-o $(CURDIR)/$(@D) -N $(@F) $<
	@grep -qx '\.subckt $* $(ports_$*)' $@ || { echo "$@: expected .subckt $* $(ports_$*)"; exit 1; }
	@awk '/^\*/ || NF == 0 { next } \
		tolower($$1) ~ /^\.(end|include|inc|lib)$$/ { bad = 1 } \
		tolower($$1) == ".subckt" { inside = 1; count++; next } \
		tolower($$1) == ".ends" { inside = 0; next } \
		!inside { bad = 1 } \
		END { if (bad || inside || count != 1) { print FILENAME ": top-level lines or a cut netlist"; exit 1 } }' $@

# checks

.PHONY: check test run servo_mc startup_mc mirror_law servo_block sweep crossings offset_check model_sweep \
	temperature operating_points hot_corner

# what CI runs: every configuration in signoff/, each to its verdict (the
# limits and the simulator options are parts that configurations include). The
# configurations run side by side, because the front end's transients leave
# cores idle near their end; each one's output is printed whole.
configs := $(filter-out %.limits.toml signoff/simulator.toml,$(wildcard signoff/*.toml))
verdicts := $(patsubst signoff/%.toml,verdict-%,$(configs))
check: netlists layout test
	$(MAKE) --no-print-directory --keep-going --jobs=$(words $(verdicts)) --output-sync=target $(verdicts)

.PHONY: $(verdicts)
$(verdicts): verdict-%:
	signoff run signoff/$*.toml

test:
	tclsh tests/run_tests.tcl

# a carrier at 4 nA and 4 uA at the typical corner, with gain and THD
run: netlists
	signoff sim signoff/mendrange.toml carrier --corner tt

# longer runs, outside CI; results are kept in doc/runs.rst

# the offset bench's operating point against a 40 ms transient, at tt
offset_check: netlists
	signoff sim signoff/mendrange.toml offset_transient --corner tt

# the carrier at tt and ff from 0 to 70 C, at 1.2 and 1.32 V
temperature: netlists layout
	signoff sim signoff/mendrange.toml carrier --corner tt,ff_hot --at temp=0,27,50,70 --at vdd=1.2,1.32 \
		-j $(cores) --out build/temperature

# the plain deck's operating points at tt, ss and ff from 0 to 70 C
operating_points: netlists layout
	signoff sim runs/operating_points.toml operating_point --corner tt,ss_cold,ff_hot --at temp=0,27,50,70 \
		-j $(cores) --out build/operating_points

# the hot-corner candidate on the schematic: its cells in runs/hot_corner
# over the present netlists, through the front end's benches
hot_corner: netlists
	rm -rf build/hot_corner/netlists && mkdir -p build/hot_corner/netlists
	cp build/netlists/*.spice build/hot_corner/netlists/
	cp runs/hot_corner/*.spice build/hot_corner/netlists/
	@status=0; \
	signoff sim signoff/mendrange.toml carrier stability rejection noise supply startup function step model \
		--schematic --corner tt,ss_cold,ff_hot --samples 0 -D netlists=build/hot_corner/netlists \
		-j $(cores) --out build/hot_corner/runs || status=1; \
	signoff sim signoff/mendrange.toml offset --schematic --corner tt --samples 30 \
		-D netlists=build/hot_corner/netlists -j $(cores) --out build/hot_corner/offset || status=1; \
	exit $$status

# the 20% carrier from 4 nA to 20 uA at every corner
sweep: netlists layout
	signoff sim signoff/mendrange.toml sweep --corner tt,ss_cold,ff_hot -j 3 --out build/sweep

# the model against the transistors at every half decade, and the model's
# long spectrum at 100 nA, at every corner
model_sweep: netlists layout
	for corner in tt ss_cold ff_hot; do \
		signoff sim signoff/mendrange.toml model_sweep --corner $$corner --out build/model_sweep/$$corner || exit 1; \
	done

# each block's shortest bench at the crossings of runs/crossings.toml; a
# failing run is reported and the others still run
crossing_corners := ss_cold ff_hot_low ff_hot_wcs ss_cold_bcs sf_cold sf_hot fs_cold fs_hot
crossing_benches := bias_block buffer_block mirror_law servo_block rejection
crossings: netlists
	@status=0; for corner in $(crossing_corners); do for bench in $(crossing_benches); do \
		signoff sim runs/crossings.toml $$bench --corner $$corner --out build/crossings/$$corner/$$bench \
			|| { echo "crossings: $$bench failed at $$corner"; status=1; }; \
	done; done; exit $$status

# servo margin and 4 uA rejection over the 30 mismatch samples
servo_mc: netlists
	signoff sim runs/montecarlo.toml stability rejection --corner tt --samples 30

# start-up of every mismatch sample at 4 nA and 4 uA
startup_mc: netlists
	signoff sim runs/montecarlo.toml startup --corner tt --samples 30

# bypass law and P0's share at every corner
mirror_law: netlists
	for corner in tt ss_cold ff_hot; do \
		signoff sim signoff/mendrange.toml mirror_law --corner $$corner || exit 1; \
	done

# the servo beside a bare core, against deliberate mismatch, at tt
servo_block: netlists
	signoff sim signoff/mendrange.toml servo_block --corner tt

# datasheet plots: the function run, gain and noise at tt, rejection and
# THD at every corner, and the layout; gnuplot comes from Debian's packages
# when it is missing
.PHONY: plots
plots: netlists layout
	command -v gnuplot >/dev/null || { apt-get update && apt-get install -y --no-install-recommends gnuplot-nox; }
	signoff sim signoff/mendrange.toml function --corner tt --out build/plots
	tclsh doc/plots/plots.tcl build/plots/spec/function/tt/function.raw build/plots
	cp build/plots/function.png doc/function.png
	signoff sim signoff/mendrange.toml model_sweep --corner tt --out build/plots/model_sweep
	tclsh doc/plots/gain.tcl build/plots/model_sweep/spec/model_sweep/tt/command.log build/plots
	signoff sim signoff/mendrange.toml rejection --corner tt,ss_cold,ff_hot --out build/plots/rejection
	tclsh doc/plots/curves.tcl rejection build/plots/rejection build/plots
	signoff sim signoff/mendrange.toml noise_spectrum --corner tt --out build/plots/noise
	tclsh doc/plots/curves.tcl noise build/plots/noise build/plots
	$(MAKE) sweep
	tclsh doc/plots/curves.tcl thd build/sweep build/plots
	cp build/plots/gain.png build/plots/rejection.png build/plots/noise.png build/plots/thd.png doc/
	$(MAKE) build/layout/front_end.gds
	klayout -zz -r doc/plots/layout.py -rd gds=build/layout/front_end.gds -rd png=doc/layout.png

include layout/layout.mk
