#!/usr/bin/env bash
# Sequencer through the stock OpenROAD flow and the kit's DRC deck, then its gate netlist for the benches
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
work=$root/build/flow
results=$work/results/ihp-sg13g2/seq/base
drc_deck=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py
export TMPDIR=/tmp
start=$(date +%s)

rm -rf "$work"
mkdir -p "$work"

# RTL to GDS, then the routed netlist as CDL on the kit's masters
orfs=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2)
if ! "${orfs[@]}" > "$work/flow.log" 2>&1 || ! "${orfs[@]}" "$results/6_final.cdl" >> "$work/flow.log" 2>&1; then
    tail -30 "$work/flow.log"
    echo "run_flow: the OpenROAD flow failed, see $work/flow.log"
    exit 1
fi

# Kit DRC deck on one thread, antenna rules included
# Density is left out because the block carries no metal fill and no fill is drawn for it here.
# The deck exits 1 when it finds violations, which flow_figures.py counts.
status=0
python3 "$drc_deck" --path="$results/6_final.gds" --topcell=seq --run_dir="$work/drc" --mp=1 \
    --no_density --antenna > "$work/drc.log" 2>&1 || status=$?
if [ "$status" -ne 0 ] && ! grep -q "Violations were detected" "$work/drc.log"; then
    tail -20 "$work/drc.log"
    echo "run_flow: the KLayout DRC deck failed, see $work/drc.log"
    exit 1
fi

python3 flow/cdl_to_spice.py "$results/6_final.cdl" build/netlist/seq.spice --config signoff/alma_tia.toml
cp rtl/seq.sv "$work/seq.sv"
python3 flow/flow_figures.py "$work"
echo "run_flow: $(( $(date +%s) - start )) s wall on 2 cores"
