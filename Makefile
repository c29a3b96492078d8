# Fanref build and sweeps

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/fanref.toml
CTRL_SO := build/ctrl/fanref_ctrl_cosim.so
# the same controller with SILENCE_CLOCKS at 32, for the re-adjustment's transistor benches
CTRL_BENCH_SO := build/ctrl_bench/fanref_ctrl_cosim.so
JOBS ?= 2
CROSSINGS_CONFIG := signoff/crossings/fanref_crossings.toml
CROSSINGS := ss_cold_hv ff_hot_lv sf_cold sf_hot fs_cold fs_hot ff_hot_rc_high ss_cold_rc_low
CROSSING_BENCHES := bg_startup bg_loop buf_loop iv_loop comparator_trip
GDS := build/gds/fanref_dac_core.gds
EXTRACTED := build/extracted/fanref_dac_core_merged.spice
TYPICAL := build/signoff/typical
# the kit's folders that the benches, the extraction, LVS, DRC and the flow read
KIT_FOLDERS := libs.tech/combined libs.tech/magic libs.tech/netgen libs.tech/klayout libs.ref/sky130_fd_pr libs.ref/sky130_fd_sc_hd

.PHONY: all kit ctrl controller readjust dips-model dips-explore layout layout-plot extracted tables lock typical corners crossings devices mc dac dips homotopy flow datasheet test signoff clean

all: ctrl layout extracted

# The extraction and every target built on it check the kit first, so that a wrong PDK_ROOT
# stops here instead of inside the extraction, which removes the old netlist when Magic fails.
kit:
	@test -n "$$PDK_ROOT" || { echo "PDK_ROOT is not set: set it to the folder that holds sky130A (for example /opt/pdk)"; exit 1; }
	@for folder in $(KIT_FOLDERS); do \
	  test -d "$$PDK_ROOT/sky130A/$$folder" || { echo "PDK_ROOT=$$PDK_ROOT has no sky130A/$$folder: set PDK_ROOT to the folder that holds sky130A"; exit 1; }; \
	done

ctrl: $(CTRL_SO) $(CTRL_BENCH_SO)

# vlnggen names the library after the first .v file, so the wrapper goes first;
# "--" keeps ngspice from reading -G as its own option
$(CTRL_SO): rtl/fanref_ctrl_cosim.v rtl/fanref_ctrl.sv
	rm -rf build/ctrl && mkdir -p build/ctrl
	cd build/ctrl && ngspice vlnggen ../../rtl/fanref_ctrl_cosim.v ../../rtl/fanref_ctrl.sv </dev/null >vlnggen.log 2>&1 || (cat vlnggen.log; false)
	@test -s $@ || (cat build/ctrl/vlnggen.log; echo "vlnggen built no $@"; false)

$(CTRL_BENCH_SO): rtl/fanref_ctrl_cosim.v rtl/fanref_ctrl.sv
	rm -rf build/ctrl_bench && mkdir -p build/ctrl_bench
	cd build/ctrl_bench && ngspice -- vlnggen -GSILENCE_CLOCKS=32 ../../rtl/fanref_ctrl_cosim.v ../../rtl/fanref_ctrl.sv </dev/null >vlnggen.log 2>&1 || (cat vlnggen.log; false)
	@test -s $@ || (cat build/ctrl_bench/vlnggen.log; echo "vlnggen built no $@"; false)

# the model at the transistor dip runs' points (tt, 1.98 V, narrow), from a model_dips run folder
DIPS_POINT ?= build/signoff/fanref/spec/model_dips/tt_vdd_1.98_wide_0
dips-model:
	mkdir -p build/dips_model
	iverilog -g2012 -o build/dips_model/model_dips.vvp benches/model_dips.sv model/fanref_model.sv rtl/fanref_ctrl.sv
	for noise in 0 1; do for dip in 0.6e-3 2.0e-3; do \
	  echo "noise $$noise:"; vvp -n build/dips_model/model_dips.vvp +params=$(DIPS_POINT)/model.params \
	    +vdd=1.98 +wide=0 +noise=$$noise +first_dip=$$dip | grep -v finish || exit 1; \
	done; done

# Exploration for the guard delay, from a model_dips run folder: the share of dipped searches done
# within 10 ms for several GUARD_DELAY_LONG values, with the noise as estimated and scaled to the
# budget (70 uV flicker, 179 uV white), and the dip sweep at the budget. The budget is an override
# for these runs only.
EXPLORE_POINT ?= build/signoff/fanref/spec/model_dips/tt_vdd_1.98_wide_0
dips-explore:
	$(PYTHON) -m fanref.dips_explore $(EXPLORE_POINT) --out build/explore/as_built --delays 0,16,32,64 --searches 300
	$(PYTHON) -m fanref.dips_explore $(EXPLORE_POINT) --out build/explore/budget --budget 70,179 --delays 0,16,32,48,64 --searches 1000
	for late in 1 4 8; do \
	  $(PYTHON) -m fanref.dips_explore $(EXPLORE_POINT) --out build/explore/budget_late_$$late --budget 70,179 --late $$late \
	    --delays 0,16,64 --searches 200 || exit 1; \
	done
	$(PYTHON) -m fanref.dips_explore $(EXPLORE_POINT) --out build/explore/budget_dips --bench model_dips --budget 70,179 --delays 64

# controller bench around the model and the Icarus reset test
controller:
	$(SIGNOFF) sim $(CONFIG) controller_bench reset_test --corner tt --out build/signoff/controller -j $(JOBS)

tables:
	$(PYTHON) -m fanref.tables -j $(JOBS)

# copy of the locked limits, for a developer with the shared folder beside the project
lock:
	rsync -rl --exclude pending ../shared/lock/ .
	$(SIGNOFF) lock

# Each run's figures are printed as its post script finishes. The picture goes to build/,
# because doc/lock_transient.png shows the two 1.8 V runs of one commit.
typical: kit all
	$(SIGNOFF) sim $(CONFIG) lock --corner tt --out $(TYPICAL) -j $(JOBS) & \
	  $(PYTHON) -m fanref.lock_plot $(TYPICAL)/spec/lock --follow $$!; wait $$!
	$(PYTHON) -m fanref.lock_plot $(TYPICAL)/spec/lock build/lock_transient.png

corners: all
	for corner in tt ss_cold ff_hot; do \
	  for bench in lock psrr dip_edges iv_loop buf_loop bg_loop bg_startup; do \
	    $(SIGNOFF) sim $(CONFIG) $$bench --corner $$corner --out build/signoff/corners -j $(JOBS) || exit 1; \
	  done; \
	done

# Each bench runs at each crossing even when one fails, and the collector judges them all.
# GNU time keeps each run's CPU time and exit status beside its folder.
crossings:
	rm -rf build/signoff/crossings
	for corner in $(CROSSINGS); do \
	  mkdir -p build/signoff/crossings/$$corner; \
	  for bench in $(CROSSING_BENCHES); do \
	    /usr/bin/time -f "%U %S %x" -o build/signoff/crossings/$$corner/$$bench.cpu \
	      $(SIGNOFF) sim $(CROSSINGS_CONFIG) $$bench --corner $$corner -j $(JOBS) \
	      --out build/signoff/crossings/$$corner/$$bench >build/signoff/crossings/$$corner/$$bench.log 2>&1 || true; \
	  done; \
	done
	$(PYTHON) -m fanref.crossings $(CROSSINGS_CONFIG) build/signoff/crossings doc/crossings.md

# every cell at every process corner of the kit, with the model check on
devices:
	$(PYTHON) -m fanref.device_check -j $(JOBS)

mc: all
	$(SIGNOFF) sim $(CONFIG) mismatch --corner tt --samples 50 --out build/signoff/mc -j $(JOBS)
	for corner in tt ss_cold ff_hot; do \
	  $(SIGNOFF) sim $(CONFIG) vp_sigma --corner $$corner --samples 50 --out build/signoff/mc -j $(JOBS) || exit 1; \
	done

# DAC levels of every code with search high and low, INL and DNL, at every corner (outside CI)
dac:
	for corner in tt ss_cold ff_hot; do \
	  $(SIGNOFF) sim $(CONFIG) dac_transfer --corner $$corner --at wide=0,1 --out build/signoff/dac -j $(JOBS) || exit 1; \
	done

# lock under 217 Hz dips at tt, narrow, long window: undipped, first dip in the climb, first dip after it
DIPS := build/signoff/dips

dips: all
	$(SIGNOFF) sim $(CONFIG) lock_dips --corner tt --at vdd=1.98 --at wide=0 --at dip_ms=0,0.6,2.0 --out $(DIPS) -j $(JOBS)
	$(PYTHON) -m fanref.lock_dips --summary $(DIPS)/spec/lock_dips

# One whole re-adjustment on transistors at tt, narrow: lock at 1.66 V, the supply's peak falls by
# 2 LSB of VDD/2, the driver mutes and the bench controller re-adjusts after 32 silent clocks (one
# window, about 9 ms of transient and 20 to 40 CPU-minutes)
READJUST := build/signoff/readjust

readjust: all
	$(SIGNOFF) sim $(CONFIG) readjust --corner tt --at vdd=1.66 --at wide=0 --out $(READJUST) -j 1

# reference path released in DC from vp and the tap at 1.21 V, at every corner
homotopy: all
	for corner in tt ss_cold ff_hot; do \
	  $(SIGNOFF) sim $(CONFIG) dc_homotopy --corner $$corner --out build/signoff/homotopy -j $(JOBS) || exit 1; \
	done

# controller through the stock OpenROAD flow
flow:
	$(SIGNOFF) sim $(CONFIG) flow --corner tt --out build/signoff/flow

# doc/datasheet.md and its plots from the signoff folders of a CI run (COMMIT defaults to HEAD)
datasheet:
	$(PYTHON) -m fanref.datasheet build/signoff/fanref --analog build/signoff/fanref_dac_core $(if $(COMMIT),--commit $(COMMIT))

test:
	$(PYTHON) -m pytest -q tests

signoff: all
	$(SIGNOFF) run $(CONFIG)

layout: $(GDS)

# the script writes the amplifier's own GDS beside the core's
$(GDS): layout/fanref_dac_core.py cells/fanref_dac_core.spice cells/fanref_iv_amp.spice
	$(PYTHON) layout/fanref_dac_core.py build/gds

# Magic's extraction of the drawn core, with its parallel unit devices merged for the long benches
extracted: $(EXTRACTED)

$(EXTRACTED): $(GDS) signoff/fanref_dac_core.toml signoff/fanref_dac_core.limits.toml fanref/extracted.py | kit
	$(SIGNOFF) extract signoff/fanref_dac_core.toml fanref_dac_core
	$(PYTHON) -m fanref.extracted build/extracted/fanref_dac_core.spice $@

layout-plot: layout
	$(PYTHON) layout/plot_layout.py build/gds/fanref_dac_core.gds doc/fanref_dac_core.png

clean:
	rm -rf build
