#!/bin/sh
# ============================================================================
# build.sh   build the rudq_ctrl co-simulation library
# ============================================================================

set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
out=${1:-"$root/build/rtl"}
mkdir -p "$out"
out=$(cd "$out" && pwd)

# Fresh work folder
# vlnggen refuses to run beside a stale inputs.h. It takes the library name
# from a source ending in .v, and with .sv sources only it writes a bare
# ".so", so the library is renamed below.
work="$out/vlnggen"
rm -rf "$work"
mkdir -p "$work"
cd "$work"

ngspice vlnggen -- --top-module rudq_ctrl_cosim \
    "$root/rtl/rudq_ctrl_cosim.sv" "$root/rtl/rudq_ctrl.sv"

library=""
for name in .so verilated.so; do
    if [ -f "$name" ]; then
        library=$name
    fi
done

if [ -z "$library" ]; then
    echo "build.sh: vlnggen produced no library" >&2
    exit 1
fi

mv "$library" "$out/rudq_ctrl_cosim.so"
echo "built $out/rudq_ctrl_cosim.so"
