#!/usr/bin/env bash
# Route dycml_block
set -euo pipefail

project=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
run=$project/build/block
config=$project/flow/dycml_block/config.mk
results=$run/results/ihp-sg13g2/dycml_block/base
cores=$(nproc)

cd "$project"

# Check the views from make all lib
for view in build/lef/dycml_xor2_1.lef build/lef/clkbuf_dyc_4.lef \
            build/gds/dycml_xor2_1.gds build/gds/clkbuf_dyc_4.gds \
            build/lib/dycml_tt_1p20V_25C.lib; do
  if [ ! -s "$view" ]; then
    echo "run_block: missing $view; run make all lib first" >&2
    exit 1
  fi
done
if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
  echo "run_block: FLOW_HOME does not name OpenROAD-flow-scripts" >&2
  exit 1
fi

# Start from an empty run folder
rm -rf "$run"
mkdir -p "$run"
echo "run_block: $run on $cores cores"

# Run the flow in one make, because a make for each stage redoes every step
# from synthesis: the copied netlist keeps its own older time stamp.
echo "run_block: flow log in $run/flow.log"
status=0
/usr/bin/time -o "$run/flow.time" -f "%e %U %S" \
  make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$config" WORK_HOME="$run" \
  NUM_CORES="$cores" finish > "$run/flow.log" 2>&1 || status=$?

# Print the wall and CPU time of each step
awk '
  /^Running .*, stage / { step = $NF }
  /klayout\.sh.*def2stream|def2stream.*klayout/ { step = "6_1_merge" }
  /^Elapsed time: / {
    time = $3
    sub(/\[.*/, "", time)
    split(time, part, ":")
    wall = 0
    for (i = 1; i <= length(part); i++) {
      wall = wall * 60 + part[i]
    }
    cpu = $7 + $9
    printf "run_block: %-22s %8.1f s wall %8.1f s CPU\n", (step == "" ? "1_yosys" : step), wall, cpu
  }
' "$run/flow.log"
read -r wall user system < <(tail -1 "$run/flow.time")
printf "run_block: %-22s %8.1f s wall %8.1f s CPU\n" "whole flow" "$wall" \
  "$(awk -v u="$user" -v s="$system" 'BEGIN {print u + s}')"
if [ "$status" -ne 0 ]; then
  grep -E "ERROR|^Error" "$run/flow.log" | head -20 >&2 || true
  echo "run_block: the flow failed; see $run/flow.log" >&2
  exit 1
fi

# Keep the results at the top of the run folder
for file in 6_final.odb 6_final.gds 6_final.def 6_final.v 6_final.spef; do
  cp "$results/$file" "$run/$file"
done

# Check the grid and list the DyCML output nets
BLOCK_ODB=$run/6_final.odb BLOCK_SPEF=$run/6_final.spef \
  openroad -no_init -exit "$project/flow/report_block.tcl" 2>&1 | tee "$run/report_block.log"
grep -q "^report_block: done" "$run/report_block.log"

# Write the block's netlist for the kit's KLayout LVS
BLOCK_ODB=$run/6_final.odb BLOCK_CDL=$run/6_final.cdl PROJECT_DIR=$project \
  openroad -no_init -exit "$project/flow/write_block_cdl.tcl" > "$run/write_block_cdl.log" 2>&1 \
  || { cat "$run/write_block_cdl.log" >&2; exit 1; }
test -s "$run/6_final.cdl"
echo "run_block: wrote $run/6_final.odb and $run/6_final.gds"
