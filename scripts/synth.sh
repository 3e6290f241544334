#!/usr/bin/env bash
# usage: scripts/synth.sh [top] [hier|flat]
# SYNTH_FILES names another file list (default rtl/files.f), and SYNTH_OUT another output folder.
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
top=${1:-ostrel_ctrl}
mode=${2:-hier}
list=${SYNTH_FILES:-$root/rtl/files.f}
out=${SYNTH_OUT:-$root/build/synth}
nldm=${FLOW_HOME:?FLOW_HOME is not set}/platforms/asap7/lib/NLDM
case $mode in
  hier|flat) ;;
  *) echo "synth: mode $mode is neither hier nor flat" >&2; exit 1 ;;
esac
mkdir -p "$out"

# slow RVT libraries, unzipped once
libs=()
for kind in SIMPLE AO OA INVBUF; do
  zipped=$(ls "$nldm"/asap7sc7p5t_${kind}_RVT_SS_nldm_*.lib.gz)
  plain=$out/$(basename "$zipped" .gz)
  [ -f "$plain" ] || gunzip -c "$zipped" > "$plain"
  libs+=("$plain")
done
seq_lib=$nldm/asap7sc7p5t_SEQ_RVT_SS_nldm_220123.lib
[ -f "$seq_lib" ] || { echo "synth: $seq_lib is missing" >&2; exit 1; }
libs+=("$seq_lib")

[ -f "$list" ] || { echo "synth: file list $list is missing" >&2; exit 1; }
folder=$(cd "$(dirname "$list")" && pwd)
sources=()
while read -r name; do
  [ -n "$name" ] && sources+=("$folder/$name")
done < "$list"
[ ${#sources[@]} -gt 0 ] || { echo "synth: $list names no source" >&2; exit 1; }

liberty_args=""
for lib in "${libs[@]}"; do
  liberty_args+=" -liberty $lib"
done

# The modules off the loop's path are mapped first, with a slower ABC script that works the AIG
# harder and recovers area for longer. Their results are needed only every few cycles at most,
# so their depth matters less than their cells. Booth encoding takes about a sixth off the
# multipliers of the loop filter, the phase detector and the normaliser, but adds about 200
# cells to the clock dither's small products, which keep the plain array.
off_path="band_search* spill_ratio* clock_dither* normalise* reciprocal* lock_detect* sequencer* bank_encode*"
aig="dc2;balance;resub,-K,6;rewrite;resub,-K,8;refactor;dc2"
area_script="+strash;&get,-n;&fraig,-x;&put;scorr;dc2;dretime;strash;$aig;$aig;&get,-n;&synch2;&nf,-R,1000;&put"
flatten=""
[ "$mode" = flat ] && flatten="flatten;"

log=$out/${top}_${mode}.log
stat=$out/${top}_${mode}.stat
script="read_slang --keep-hierarchy --top $top ${sources[*]};
hierarchy -top $top;
synth -top $top -run begin:coarse;
proc; check; opt_expr; opt_clean; check; opt -nodffe -nosdff; fsm; opt; wreduce; peepopt; opt_clean;
booth * clock_dither* %d;
alumacc; share; opt; memory -nomap; opt_clean;
synth -top $top -noabc -run fine:;
dfflibmap$liberty_args;
abc$liberty_args -script $area_script $off_path;
$flatten
abc$liberty_args;
opt_clean;
tee -o $stat stat$liberty_args"

rm -f "$stat"
start=$(date +%s)
yosys -q -t -l "$log" -p "$script" > /dev/null
end=$(date +%s)

# abc seconds by module, from the time stamps of the log
awk '
  function stamp(line) { match(line, /^\[[0-9.]+/); return substr(line, 2, RLENGTH - 1) + 0 }
  /Extracting gate netlist of module/ {
    if (module != "") seconds[module] += stamp($0) - begun
    module = $0; sub(/.*module `\\/, "", module); sub(/'"'"'.*/, "", module); begun = stamp($0)
  }
  /Executing OPT_CLEAN/ && module != "" { seconds[module] += stamp($0) - begun; module = "" }
  END { for (m in seconds) printf "%s %.1f\n", m, seconds[m] }
' "$log" > "$out/${top}_${mode}.abc_seconds"

# cells, area and abc seconds by module
awk '
  FNR == NR { abc[$1] = $2; next }
  { sub(/^\[[0-9.]+\] /, "") }
  /^=== / { module = $2 }
  /^ +[0-9]+ +[0-9.E+-]+ +cells$/ { cells[module] = $1; area[module] = $2 }
  /Chip area for (top )?module/ { value = $NF; gsub(/[^0-9.]/, "", value); area[module] = value }
  END {
    for (m in cells) {
      seconds = (m in abc) ? sprintf("%7.1f s abc", abc[m]) : ""
      printf "%-48s %8d cells %10.2f um2 %s\n", m, cells[m], area[m], seconds
      found++
    }
    if (!found) exit 1
  }
' "$out/${top}_${mode}.abc_seconds" "$stat" | sort \
  || { echo "synth: no cell counts in $stat" >&2; exit 1; }
awk '{ total += $2 } END { printf "abc time %.1f s\n", total }' "$out/${top}_${mode}.abc_seconds"
echo "wall time $((end - start)) s ($top, $mode)"
