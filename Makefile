CONFIG  := signoff/jolmix.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAGIC   := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3
PYTHON  ?= python3
SIGNOFF ?= signoff
CORNER  ?= tt
JOBS    ?= $(shell nproc)

.PHONY: all sim test unit layout layout-png signoff gmid twotone pairs crossings ramp curves op losweep toggle clean

all: sim

BENCHES := mix conv flat cmfb startup off wake iso noise model model_check

sim: layout
	@mkdir -p build; echo "At $(CORNER), extracted core with the chokes, buffer and bias as schematic (signoff sim, one bench at a time; logs in build/sim-BENCH.log)"; \
	echo "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"; echo "|---|---|---|---|---|---|---|---|"; \
	for bench in $(BENCHES); do \
	  $(SIGNOFF) sim $(CONFIG) $$bench --corner $(CORNER) > build/sim-$$bench.log 2>&1 || { cat build/sim-$$bench.log; exit 1; }; \
	  tail -n +3 build/signoff/jolmix.sim.$$bench/spec/table.md; \
	done

unit:
	$(PYTHON) -m pytest -q tests

layout:
	@mkdir -p build/layout
	$(MAGIC) layout/build.tcl > build/layout/magic.log 2>&1 || { cat build/layout/magic.log; exit 1; }
	@test -s build/layout/jolmix_core.gds || { cat build/layout/magic.log; echo "layout: no GDS was written"; exit 1; }

layout-png: layout
	$(PYTHON_EXE) layout/png_core.py build/layout/jolmix_core.gds doc/jolmix_core_layout.png

signoff:
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run -j $(JOBS) $$config || status=1; done; exit $$status

test:
	@start=$$(date +%s); status=0; \
	$(MAKE) --no-print-directory unit || status=1; \
	$(MAKE) --no-print-directory layout || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	echo "== signoff/pending: what is not met yet, each with its reason"; cat signoff/pending; \
	echo "== wall time of make test: $$(( $$(date +%s) - start )) s"; \
	exit $$status

CROSSINGS := ss_cold,ff_lv_hot,ss_lv_hot_plow,ff_lv_hot_phigh,ff_hot_phigh,ss_cold_plow,ff_cold

twotone: layout
	$(SIGNOFF) sim $(CONFIG) twotone --corner $(CORNER) --out build/records/twotone-$(CORNER)

pairs:
	$(SIGNOFF) sim $(CONFIG) pairs --corner tt --schematic --samples 30 --out build/records/pairs

ramp: layout
	$(SIGNOFF) sim $(CONFIG) ramp --corner tt,ss_cold,ss_hot,ff_hot -j 4 --out build/records/ramp

op: layout
	$(SIGNOFF) sim $(CONFIG) op --corner tt,ss_cold,ss_hot,ff_hot -j 4 --out build/records/op

curves: layout
	$(SIGNOFF) sim $(CONFIG) flat --corner tt,ss_cold,ss_hot,ff_hot -j 4 --out build/records/flat

crossings: layout
	$(SIGNOFF) sim signoff/records/crossings.toml mix conv cmfb startup --corner $(CROSSINGS) --out build/records/crossings

# lo amplitude a side (V peak): 300 to 900 mVpp differential
LO_LEVELS := 0.075,0.1,0.125,0.15,0.175,0.2,0.225

losweep: layout
	$(SIGNOFF) sim $(CONFIG) conv --corner tt --at alo=$(LO_LEVELS) -j 4 --out build/records/losweep-tt
	$(SIGNOFF) sim $(CONFIG) conv --corner ff_hot --at vdd=1.71 --at alo=$(LO_LEVELS) -j 4 --out build/records/losweep-ff_lv

toggle: layout
	$(SIGNOFF) sim $(CONFIG) toggle --corner tt,ss_cold,ss_hot,ff_hot -j 4 --out build/records/toggle

gmid:
	$(PYTHON) tools/gmid.py --corner $(CORNER)

clean:
	rm -rf build
