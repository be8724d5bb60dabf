#!/bin/bash
# the OpenROAD flow of jolmix_ctrl into build/flow, then its figures and the netlist's own check
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
kit=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
results=$work/results/sky130hd/jolmix_ctrl/base
mkdir -p "$work"

# run-time copies: the platform's grid script with the supply nets vddd and vssd, and the
# synthesis library
sed -e 's/-net {VDD}/-net {vddd}/; s/-net {VSS}/-net {vssd}/' \
    -e 's/-power {VDD} -ground {VSS}/-power {vddd} -ground {vssd}/' \
    "$FLOW_HOME/platforms/sky130hd/pdn.tcl" > "$work/pdn.tcl"
grep -q -- '-power {vddd} -ground {vssd}' "$work/pdn.tcl"
python3 "$root/flow/leakage_liberty.py" "$kit/sky130_fd_sc_hd__ss_n40C_1v60.lib" \
    "$kit/sky130_fd_sc_hd__ff_100C_1v95.lib" "$work/synth.lib"

export TMPDIR=/tmp
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES="${NUM_CORES:-2}" finish drc > "$work/make.log" 2>&1 \
    || { tail -40 "$work/make.log"; echo "flow: make failed (build/flow/make.log)"; exit 1; }

RESULTS=$results REPORTS=$work/reports/sky130hd/jolmix_ctrl/base \
    openroad -no_init -no_splash -exit "$root/flow/report.tcl" > "$work/report.log" 2>&1 \
    || { tail -20 "$work/report.log"; echo "flow: report failed"; exit 1; }
grep -E '^[a-z_]+ = ' "$work/report.log"

# the netlist's own check: the routed netlist with the kit's cell models (functional, no delays)
# through the logic bench's register, hop, reset and unknown-output tests and 200 searches
python3 "$root/benches/ctrl/run.py" --netlist "$results/6_final.v" --prefix netlist_ --cases 200 \
    | grep -E '^netlist_[a-z_0-9]+ = '
