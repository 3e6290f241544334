#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=${1:-$root/build/cosim}
mkdir -p "$out"
out=$(cd "$out" && pwd)

sources=()
while read -r name; do
  [ -n "$name" ] && sources+=("$root/rtl/$name")
done < "$root/rtl/files.f"

# vlnggen builds in the current folder and names the library after the first
# .v source, so the wrapper goes first and stale objects are removed.
cd "$out"
rm -rf ostrel_cosim_obj_dir ostrel_cosim.so

# Verilator starts every variable at 0 and sees no edge on a reset that is
# low from time zero, so bypass would read 0 until the first clock, which the
# retimer never delivers while the ring is stopped. --x-initial-edge applies
# the asynchronous reset at time zero.
ngspice -- vlnggen -sv --x-initial-edge --timescale 1ps/1ps --top-module ostrel_cosim \
  "$root/rtl/ostrel_cosim.v" "${sources[@]}"

# ngspice exits 0 even when the build fails
if [ ! -f ostrel_cosim.so ]; then
  echo "build_cosim: ostrel_cosim.so was not built" >&2
  exit 1
fi
echo "$out/ostrel_cosim.so"
