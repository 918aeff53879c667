# lugsail-ring
#   make          install what the project needs, then the main job: the VCO at
#                 typical (band, control for 2.450 GHz, frequency range, current)
#   make test     the measurement tests, then `signoff run` on each configuration
#   make tables   remake the sizing tables in sizing/ from ngspice sweeps of the kit
#   make plan     the band bank's figures for the frequency plan, at each corner
#   make curves   the tuning curves at tt, ss and ff (transistors, outside CI);
#                 make plots draws the datasheet's plots (doc/plots.py) from
#                 them and from the last sign-off run
#   make layout   draws the core: build/gds/ring_core.gds (layout/ring_core.py);
#                 make layout-plot draws doc/ring_core_layout.png from it
#   make model    compiles the behavioural model (model/lugsail_ring.va, OpenVAF)
#                 into build/model/lugsail_ring.osdi, which the model bench runs
#   make crossings  the blocks' shortest benches at the crossed corners, once,
#                 outside CI (benches/crossings.toml; results in doc/crossings.md)
# The sign-off tool `signoff`, ngspice (with libngspice) and the SKY130 kit at
# $(PDK_ROOT)/sky130A are tools of the machine; only SIGNOFF PASS is signed off.

PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all install check-tools main test pytest signoff tables plan curves plots layout layout-plot crossings model

all: install main

install: check-tools
	$(PYTHON) -m pip install --quiet -r requirements.txt

check-tools:
	@command -v signoff >/dev/null || { echo "signoff (the sign-off tool) is not installed"; exit 1; }
	@command -v ngspice >/dev/null || { echo "ngspice is not installed"; exit 1; }
	@command -v openvaf >/dev/null || { echo "openvaf (the Verilog-A compiler) is not installed"; exit 1; }
	@test -d "$(PDK_ROOT)/sky130A" || { echo "PDK_ROOT does not hold sky130A"; exit 1; }

# the main job: band trim and control for 2.450 GHz (carrier), the tuning
# range (tuning) and the supply current (startup), at the typical corner
main: layout model
	signoff sim signoff/lugsail_ring.toml carrier --corner tt
	signoff sim signoff/lugsail_ring.toml tuning --corner tt
	signoff sim signoff/lugsail_ring.toml startup --corner tt

test: layout model pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests sizing

signoff: layout model
	@for c in $(SIGNOFF_CONFIGS); do \
	  echo "== signoff run $$c"; \
	  signoff run $$c || exit 1; \
	done
	@echo "== open items (signoff/pending)"; cat signoff/pending

tables:
	$(PYTHON) sizing/make_tables.py

# the frequency plan's bank figures (span, first step, f at code 4) at each
# corner; recorded in the README
plan: layout model
	for c in tt ss ff; do signoff sim signoff/lugsail_ring.toml plan --corner $$c --out build/dev/plan_$$c || exit 1; done

# the datasheet's transistor points: the tuning curves at tt, ss and ff (72
# transients each, one run folder a corner, run side by side), outside CI
curves: layout model
	@mkdir -p build/dev; for c in tt ss ff; do \
	  signoff sim signoff/lugsail_ring.toml curves --corner $$c --out build/dev/curves_$$c \
	    > build/dev/curves_$$c.log 2>&1 & \
	done; wait; for c in tt ss ff; do tail -1 build/dev/curves_$$c.log; \
	  test -s build/dev/curves_$$c/spec/curves/$$c/curves.csv || exit 1; done

plots: install
	$(PYTHON) doc/plots.py

# the behavioural model, compiled (never committed)
model: build/model/lugsail_ring.osdi

build/model/lugsail_ring.osdi: model/lugsail_ring.va
	@mkdir -p build/model
	openvaf $< -o $@

# the drawn core (gdstk); the GDS is built, never committed
layout:
	$(PYTHON) layout/ring_core.py

layout-plot: layout
	$(PYTHON) layout/plot.py

# the crossed corners, once, outside CI: each block's shortest bench at each
# crossing of benches/crossings.toml, one run folder a bench and crossing;
# then tuning at ff_rc_high (it takes -40, 27 and 85 C itself) and carrier at
# that crossing's other two temperatures
XBENCHES := bias_enable vtoi_sweep stability startup carrier duty
XCORNERS := ss_hv_cold ff_lv_hot ss_rc_low ff_rc_high ss_rc_low_hot
XMORE := tuning:ff_rc_high carrier:ff_rc_high_cold carrier:ff_rc_high_room
crossings: layout
	@mkdir -p build
	@for bc in $(foreach b,$(XBENCHES),$(foreach c,$(XCORNERS),$(b):$(c))) $(XMORE); do \
	  b=$${bc%%:*}; c=$${bc#*:}; \
	  echo "== crossings: $$b at $$c"; \
	  signoff sim benches/crossings.toml $$b --corner $$c --out build/crossings/$${b}_$$c \
	    > build/crossings_$${b}_$$c.log 2>&1 || echo "   $$b at $$c: FAILED (build/crossings_$${b}_$$c.log)"; \
	  tail -n 4 build/crossings_$${b}_$$c.log; \
	done
