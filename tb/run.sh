#!/usr/bin/env bash
set -uo pipefail

root=$(pwd)
work=${SIGNOFF_DIR:-$root/build/work/seqtb}
params=${MODEL_PARAMS:-$root/model/params_tt.txt}
mkdir -p "$work" || exit 1

# compile
iverilog -g2012 -Wall -Wno-timescale -o "$work/sequencer_tb.vvp" -s sequencer_tb \
  tb/sequencer_checks.sv tb/sequencer_tb.sv rtl/sequencer.sv model/lewskim_cell.sv || exit 1
iverilog -g2012 -Wall -Wno-timescale -o "$work/sequencer_reset_tb.vvp" -s sequencer_reset_tb \
  tb/sequencer_reset_tb.sv rtl/sequencer.sv || exit 1

# simulate
cd "$work" || exit 1
status=0
vvp -n sequencer_tb.vvp "+model_params=$params" > bench.log 2>&1 || status=1
vvp -n sequencer_reset_tb.vvp > reset.log 2>&1 || status=1
grep -h -v '\$finish called' bench.log reset.log

# each figure exactly once
for figure in failures unknown_outputs; do
  if [ "$(cat bench.log reset.log | grep -c "^$figure = [0-9][0-9]*$")" != 1 ]; then
    echo "error: $figure is missing" >&2
    status=1
  fi
done
exit $status
