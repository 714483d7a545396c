#!/usr/bin/env bash
# PRBS17 block through the flow
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
netlist=$(realpath -m "${1:-$root/block/prbs17.v}")
liberty=$(realpath -m "${LIBERTY_DIR:-$root/lib}")
cd "$root"
build=$root/build/block
platform=$build/platform/utfold
sky130hd=${FLOW_HOME:?FLOW_HOME is not set}/platforms/sky130hd
tech_lef=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef

# Check the inputs
for file in "$netlist" "$tech_lef" "$sky130hd/sky130hd.lyt" "$sky130hd/sky130hd.lyp" \
    "$sky130hd/setRC.tcl" "$sky130hd/rcx_patterns.rules" "$liberty/utfold_tt.lib" \
    "$liberty/utfold_ss.lib"; do
  [ -f "$file" ] || { echo "flow.sh: $file is missing" >&2; exit 1; }
done
for tool in openroad yosys klayout; do
  command -v "$tool" > /dev/null || { echo "flow.sh: $tool is not on PATH" >&2; exit 1; }
done

# Start from an empty build folder
rm -rf "$build"
mkdir -p "$platform/lef" "$platform/lib" "$platform/gds"
echo "flow.sh: assembling the platform in $platform"

# Copy the platform's own files
cp block/platform/utfold/*.mk block/platform/utfold/*.tcl "$platform/"

# Copy the kit's technology LEF and the flow's sky130 files
cp "$tech_lef" "$platform/"
cp "$sky130hd/setRC.tcl" "$sky130hd/rcx_patterns.rules" "$platform/"
cp "$sky130hd/sky130hd.lyp" "$platform/utfold.lyp"
sed -e "s|<base-path>.*</base-path>|<base-path>$platform</base-path>|" \
    -e "s|sky130hd.lyp|utfold.lyp|" "$sky130hd/sky130hd.lyt" > "$platform/utfold.lyt"

# Merge the site and cell LEF into one library
cells=()
for lef in lef/uf_*.lef; do
  cells+=("$(basename "$lef" .lef)")
done
{
  sed -n '/^VERSION/,/^DIVIDERCHAR/p' lef/utfold_hv.lef
  for lef in lef/utfold_hv.lef lef/uf_*.lef; do
    sed -e '/^#/d' -e '/^VERSION/d' -e '/^BUSBITCHARS/d' -e '/^DIVIDERCHAR/d' \
        -e '/^END LIBRARY/d' "$lef"
  done
  echo "END LIBRARY"
} > "$platform/lef/utfold.lef"

# Copy Liberty and the built GDS of every cell
cp "$liberty/utfold_tt.lib" "$liberty/utfold_ss.lib" "$platform/lib/"
for cell in "${cells[@]}"; do
  gds=build/gds/$cell.gds
  [ -f "$gds" ] || { echo "flow.sh: $gds is missing; run make first" >&2; exit 1; }
  cp "$gds" "$platform/gds/"
done
echo "flow.sh: ${#cells[@]} cells: ${cells[*]}"

# Run the flow to the final GDS
cp "$netlist" "$build/prbs17.v"
export NUM_CORES=$(nproc)
export TMPDIR=/tmp

# OpenMP threads spin while they wait, and on a loaded machine global
# placement of a small block then takes minutes instead of a second.
export OMP_WAIT_POLICY=PASSIVE
export BLOCK_BUILD=$build
echo "flow.sh: running the flow on $netlist and $liberty with $NUM_CORES cores, log in $build/flow.log"
start=$(date +%s)
status=0
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/block/config.mk" WORK_HOME="$build/flow" \
    finish > "$build/flow.log" 2>&1 || status=$?
seconds=$(( $(date +%s) - start ))
if [ "$status" -ne 0 ]; then
  tail -n 30 "$build/flow.log" >&2
  echo "flow.sh: the flow failed after $seconds s" >&2
  exit "$status"
fi

# Copy the results where sign-off reads them
results=$build/flow/results/utfold/prbs17/base
for file in 6_final.odb 6_final.gds 6_final.def 6_final.v 6_final.sdc 6_final.spef; do
  cp "$results/$file" "$build/"
done
cp "$results/3_place.odb" "$results/3_place.sdc" "$build/"
echo "flow.sh: $build/6_final.odb and $build/6_final.gds written, flow took $seconds s"

# Report area, timing and power at both corners
for corner in tt ss; do
  CORNER=$corner openroad -no_init -exit block/platform/utfold/report.tcl \
      > "$build/report_$corner.txt" 2>&1 || {
    tail -n 20 "$build/report_$corner.txt" >&2
    echo "flow.sh: the $corner report failed" >&2
    exit 1
  }
  grep -E "^$corner:" "$build/report_$corner.txt" | sed "s/^/flow.sh: /"
done
grep -E "^(die|core|instances)" "$build/report_tt.txt" | sed "s/^/flow.sh: /"
