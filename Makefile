# jolmix: make        runs the mixer's benches at the typical corner and prints their results tables
#         make test   what CI runs: the measurement tests, the layout, every sign-off configuration, the pending list
#         make layout the drawn core, build/layout/jolmix_core.gds (never committed)
#         make layout-png  doc/jolmix_core_layout.png from that GDS (committed with layout/png_core.py)
#         make gmid   gm/ID tables of the kit's devices (generated into build/gmid, not committed)
#         make twotone CORNER=...   transistor two-tone IIP3 at one corner (recorded, outside CI)
#         make pairs                each switch pair's DC current over 30 mismatch samples (recorded)
#         make crossings            each block's shortest bench at the crossings (recorded, outside CI)
CONFIG  := signoff/jolmix.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAGIC   := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3
PYTHON  ?= python3
SIGNOFF ?= signoff
CORNER  ?= tt

.PHONY: all sim test unit layout layout-png signoff gmid twotone pairs crossings clean

all: sim

BENCHES := mix conv flat cmfb startup iso noise

sim:
	@mkdir -p build; echo "Schematic at $(CORNER) (signoff sim, one bench at a time; logs in build/sim-BENCH.log)"; \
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
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; exit $$status

test:
	@start=$$(date +%s); status=0; \
	$(MAKE) --no-print-directory unit || status=1; \
	$(MAKE) --no-print-directory layout || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	echo "== signoff/pending: what is not met yet, each with its reason"; cat signoff/pending; \
	echo "== wall time of make test: $$(( $$(date +%s) - start )) s"; \
	exit $$status

CROSSINGS := ss_cold,ff_lv_hot,ss_lv_hot_plow,ff_lv_hot_phigh,ff_hot_phigh,ss_cold_plow,ff_cold

twotone:
	$(SIGNOFF) sim $(CONFIG) twotone --corner $(CORNER) --out build/records/twotone-$(CORNER)

pairs:
	$(SIGNOFF) sim $(CONFIG) pairs --corner tt --schematic --samples 30 --out build/records/pairs

crossings:
	$(SIGNOFF) sim signoff/records/crossings.toml mix conv cmfb startup --corner $(CROSSINGS) --out build/records/crossings

gmid:
	$(PYTHON) tools/gmid.py --corner $(CORNER)

clean:
	rm -rf build
