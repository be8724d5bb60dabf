CONFIG  := signoff/jolmix.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAGIC   := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3
PYTHON  ?= python3
SIGNOFF ?= signoff
CORNER  ?= tt
# twice the cores: signoff gives each planted fault JOBS / (its count of faults), and the model's
# fault runs four corners of a long model
JOBS    ?= $(shell echo $$(( 2 * $$(nproc) )))

.PHONY: all sim test unit layout extracted layout-png signoff rtl gmid twotone pairs crossings ramp curves op losweep toggle wakeoff iip2 iip2sens ctrl flow trim trimrecords hop clean

all: sim

BENCHES := mix conv flat cmfb startup off wake wake_short iso dac_fs hop noise model model_check

sim: extracted rtl
	@mkdir -p build; echo "At $(CORNER), the drawn IP extracted (make extracted) with the chokes as their coil model (signoff sim, one bench at a time; logs in build/sim-BENCH.log)"; \
	echo "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"; echo "|---|---|---|---|---|---|---|---|"; \
	for bench in $(BENCHES); do \
	  $(SIGNOFF) sim $(CONFIG) $$bench --corner $(CORNER) > build/sim-$$bench.log 2>&1 || { cat build/sim-$$bench.log; exit 1; }; \
	  tail -n +3 build/signoff/jolmix.sim.$$bench/spec/table.md; \
	done

# the control logic with the benches' wrapper, for d_cosim (ngspice's ivlng runs the .vvp)
RTL := $(wildcard rtl/*.sv)
IVERILOG := iverilog -g2012 -s cosim_ctrl

rtl: build/rtl/trim.vvp build/rtl/hop.vvp

# trim: one sample a decision, one clock of settling (the shortest that the logic offers), at
# 100 MHz, where the flow closes timing: less settling a decision than at the 66 MHz of use
build/rtl/trim.vvp: benches/cosim_ctrl.sv $(RTL)
	@mkdir -p build/rtl
	$(IVERILOG) -P cosim_ctrl.samples=0 -P cosim_ctrl.settle=0 -P cosim_ctrl.clock_period=10.0 -o $@ benches/cosim_ctrl.sv $(RTL)

# hop: band 0 at +127 and band 1 at -127, no search
build/rtl/hop.vvp: benches/cosim_ctrl.sv $(RTL)
	@mkdir -p build/rtl
	$(IVERILOG) -P cosim_ctrl.search=0 -P cosim_ctrl.band0_code=127 -P cosim_ctrl.band1_code=255 -o $@ benches/cosim_ctrl.sv $(RTL)

unit:
	$(PYTHON) -m pytest -q tests

# the drawn cells, each from its own script into build/layout/CELL.gds (log CELL.log)
LAYOUT_CELLS := jolmix_core jolmix_buf jolmix_bias jolmix_trim jolmix_ip

layout:
	@mkdir -p build/layout
	@for cell in $(LAYOUT_CELLS); do \
	  rm -f build/layout/$$cell.gds; \
	  CELL=$$cell $(MAGIC) layout/build.tcl > build/layout/$$cell.log 2>&1 || { cat build/layout/$$cell.log; exit 1; }; \
	  test -s build/layout/$$cell.gds || { cat build/layout/$$cell.log; echo "layout: no GDS was written for $$cell"; exit 1; }; \
	done

# each cell's extraction (signoff extract: Magic, matched against the schematic) with its parallel
# fingers joined into the schematic's devices and its dummies left out (tools/merge_fingers.py):
# build/extracted/CELL.merged.spice, the netlists that signoff/jolmix.toml simulates
extracted: layout
	@for cell in $(LAYOUT_CELLS); do \
	  $(SIGNOFF) extract signoff/$$cell.toml $$cell > build/layout/$$cell.extract.log 2>&1 || { cat build/layout/$$cell.extract.log; exit 1; }; \
	  $(PYTHON) tools/merge_fingers.py build/extracted/$$cell.spice build/extracted/$$cell.merged.spice ip/*.spice || exit 1; \
	done

layout-png: layout
	$(PYTHON_EXE) layout/png.py build/layout/jolmix_core.gds doc/jolmix_core_layout.png
	$(PYTHON_EXE) layout/png.py build/layout/jolmix_ip.gds doc/jolmix_ip_layout.png

# the drawn cells' configurations side by side, then signoff/jolmix.toml alone, so that its longest
# runs (the flat bench's five transients) do not share the cores with them; each into its own log,
# printed in turn once all have ended
CELL_CONFIGS := $(filter-out $(CONFIG),$(CONFIGS))

signoff: rtl
	@mkdir -p build; status=0; pids=""; \
	for config in $(CELL_CONFIGS); do \
	  $(SIGNOFF) run -j $(JOBS) $$config > build/signoff-$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	$(SIGNOFF) run -j $(JOBS) $(CONFIG) > build/signoff-$$(basename $(CONFIG) .toml).log 2>&1 || status=1; \
	for config in $(CONFIGS); do cat build/signoff-$$(basename $$config .toml).log; done; exit $$status

test:
	@start=$$(date +%s); status=0; \
	$(MAKE) --no-print-directory unit || status=1; \
	$(MAKE) --no-print-directory extracted || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	echo "== signoff/pending: what is not met yet, each with its reason"; cat signoff/pending; \
	echo "== wall time of make test: $$(( $$(date +%s) - start )) s"; \
	exit $$status

CROSSINGS := ss_cold,ff_lv_hot,ss_lv_hot_plow,ff_lv_hot_phigh,ff_hot_phigh,ss_cold_plow,ff_cold

twotone: extracted
	$(SIGNOFF) sim $(CONFIG) twotone --corner $(CORNER) --out build/records/twotone-$(CORNER)

pairs:
	$(SIGNOFF) sim $(CONFIG) pairs --corner tt --schematic --samples 30 --out build/records/pairs

ramp: extracted
	$(SIGNOFF) sim $(CONFIG) ramp --corner tt,ss_cold,ss_hot,ff_hot -j 4 --out build/records/ramp

op: extracted
	$(SIGNOFF) sim $(CONFIG) op --corner tt,ss_cold,ss_hot,ff_hot -j 4 --out build/records/op

curves: extracted
	$(SIGNOFF) sim $(CONFIG) flat --corner tt,ss_cold,ss_hot,ff_hot -j 4 --out build/records/flat

crossings: extracted
	$(SIGNOFF) sim signoff/records/crossings.toml mix conv cmfb startup --corner $(CROSSINGS) --out build/records/crossings

# lo amplitude a side (V peak): 300 to 900 mVpp differential
LO_LEVELS := 0.075,0.1,0.125,0.15,0.175,0.2,0.225

losweep: extracted
	$(SIGNOFF) sim $(CONFIG) conv --corner tt --at alo=$(LO_LEVELS) -j 4 --out build/records/losweep-tt
	$(SIGNOFF) sim $(CONFIG) conv --corner ff_hot --at vdd=1.71 --at alo=$(LO_LEVELS) -j 4 --out build/records/losweep-ff_lv

toggle: extracted
	$(SIGNOFF) sim $(CONFIG) toggle --corner tt,ss_cold,ss_hot,ff_hot -j 4 --out build/records/toggle

# the wake after a short power-down: en low 10 ns to 4 us at ss_cold, and en low 0.1 us at both
# ends of the supply and of the temperature with each process
wakeoff: extracted
	$(SIGNOFF) sim $(CONFIG) wake_short --corner ss_cold --at toff=10n,30n,100n,300n,1u,2u,4u -j 4 --out build/records/wakeoff
	$(SIGNOFF) sim $(CONFIG) wake_short --corner tt,ss_cold,ff_hot --at vdd=1.71,1.89 --at temp=-20,85 -j 4 --out build/records/wakegrid

# iip2 at every corner on 8 samples, and at tt with two tones of -23 dBm each (-28 dBm at the lower level)
iip2: extracted
	$(SIGNOFF) sim $(CONFIG) iip2 --corner tt,ss_cold,ss_hot,ff_hot -j 4 --out build/records/iip2
	$(SIGNOFF) sim $(CONFIG) iip2 --corner tt --at atone=31.66m -j 4 --out build/records/iip2-23dbm

iip2sens:
	$(SIGNOFF) sim $(CONFIG) iip2_sens --corner tt --schematic --out build/records/iip2sens

trim: extracted rtl
	$(SIGNOFF) sim $(CONFIG) trim --corner tt -j 2 --out build/records/trim

# the 4.0 GHz code held at LO 3.1 and 5.0 GHz and at 85 C, 30 samples
trimrecords: extracted rtl
	$(SIGNOFF) sim $(CONFIG) trim_records --corner tt --out build/records/trim-records

hop: extracted rtl
	$(SIGNOFF) sim $(CONFIG) hop --corner tt,ss_cold,ss_hot,ff_hot -j 2 --out build/records/hop

gmid:
	$(PYTHON) tools/gmid.py --corner $(CORNER)

# the trim control logic: its logic bench (RTL, Icarus) and its OpenROAD flow into build/flow
ctrl:
	$(PYTHON) benches/ctrl/run.py

flow:
	flow/flow.sh

clean:
	rm -rf build
