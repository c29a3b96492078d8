# Fanref build and sweeps

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/fanref.toml
CTRL_SO := build/ctrl/fanref_ctrl_cosim.so
JOBS ?= 2

.PHONY: all ctrl tables lock typical corners mc dips test signoff clean

all: ctrl

ctrl: $(CTRL_SO)

# vlnggen names the library after the first .v file, so the wrapper goes first
$(CTRL_SO): rtl/fanref_ctrl_cosim.v rtl/fanref_ctrl.sv
	rm -rf build/ctrl && mkdir -p build/ctrl
	cd build/ctrl && ngspice vlnggen ../../rtl/fanref_ctrl_cosim.v ../../rtl/fanref_ctrl.sv </dev/null >vlnggen.log 2>&1 || (cat vlnggen.log; false)
	@test -s $@ || (cat build/ctrl/vlnggen.log; echo "vlnggen built no $@"; false)

tables:
	$(PYTHON) -m fanref.tables -j $(JOBS)

# copy of the locked limits, for a developer with the shared folder beside the project
lock:
	rsync -rl --exclude pending ../shared/lock/ .
	$(SIGNOFF) lock

typical: ctrl
	$(SIGNOFF) sim $(CONFIG) lock --corner tt --out build/signoff/typical -j $(JOBS)
	$(PYTHON) -m fanref.lock_plot build/signoff/typical/spec/lock doc/lock_transient.png

corners: ctrl
	for corner in tt ss_cold ff_hot; do \
	  for bench in lock psrr dip_edges iv_loop buf_loop bg_loop bg_startup; do \
	    $(SIGNOFF) sim $(CONFIG) $$bench --corner $$corner --out build/signoff/corners -j $(JOBS) || exit 1; \
	  done; \
	done

mc: ctrl
	$(SIGNOFF) sim $(CONFIG) mismatch --corner tt --samples 50 --out build/signoff/mc -j $(JOBS)
	for corner in tt ss_cold ff_hot; do \
	  $(SIGNOFF) sim $(CONFIG) vp_sigma --corner $$corner --samples 50 --out build/signoff/mc -j $(JOBS) || exit 1; \
	done

# lock under 217 Hz dips at tt, narrow, long window: undipped, first dip in the climb, first dip after it
DIPS := build/signoff/dips

dips: ctrl
	$(SIGNOFF) sim $(CONFIG) lock_dips --corner tt --at vdd=1.98 --at wide=0 --at dip_ms=0,0.6,2.0 --out $(DIPS) -j $(JOBS)
	$(PYTHON) -m fanref.lock_dips --summary $(DIPS)/spec/lock_dips

test:
	$(PYTHON) -m pytest -q tests

signoff: ctrl
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
