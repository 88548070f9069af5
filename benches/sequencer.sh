#!/usr/bin/env bash
# ----------------------------------------------------------------------
# sequencer.sh: sequencer bench with the model, and reset test
# ----------------------------------------------------------------------
set -euo pipefail

work=${SIGNOFF_DIR:-build/sequencer}
mkdir -p "$work"

# Compile
iverilog -g2012 -s alcent_sequencer_tb -o "$work/sequencer_tb.vvp" \
    model/alcent.sv rtl/alcent_sequencer.sv tb/alcent_sequencer_tb.sv
iverilog -g2012 -s alcent_sequencer_reset_tb -o "$work/sequencer_reset_tb.vvp" \
    rtl/alcent_sequencer.sv tb/alcent_sequencer_reset_tb.sv

# Run
vvp -n "$work/sequencer_tb.vvp" >"$work/sequencer_tb.log" 2>&1 \
    || { cat "$work/sequencer_tb.log"; echo "sequencer: bench run failed"; exit 1; }
vvp -n "$work/sequencer_reset_tb.vvp" >"$work/sequencer_reset_tb.log" 2>&1 \
    || { cat "$work/sequencer_reset_tb.log"; echo "sequencer: reset test failed to run"; exit 1; }
cat "$work/sequencer_tb.log" "$work/sequencer_reset_tb.log"

# Each figure must be printed exactly once, or the run did not finish
status=0
for figure in failures:sequencer_tb unknown_outputs:sequencer_reset_tb; do
    name=${figure%%:*}
    log="$work/${figure#*:}.log"
    count=$(grep -cE "^$name = [0-9]+\$" "$log" || true)
    if [ "$count" -ne 1 ]; then
        echo "sequencer: $name printed $count times in $log"
        status=1
    fi
done
exit $status
