#!/usr/bin/env bash
# Sequencer bench: lw_seq with the macro's model in Icarus, run in $SIGNOFF_DIR.
set -euo pipefail

run_dir=${SIGNOFF_DIR:-build/sequencer}
mkdir -p "$run_dir"

# CPU seconds of the programs this bench runs, for doc/runtimes.py
cpu_file() {
  times > "$run_dir/times.txt"
  tail -n 1 "$run_dir/times.txt" | awk '{ n = 0; for (i = 1; i <= 2; i++) { split($i, t, "m");
    sub("s", "", t[2]); n += t[1] * 60 + t[2] }; printf "cpu_s = %.1f\n", n }' > "$run_dir/cpu.txt"
}
trap cpu_file EXIT

sources=(rtl/lw_seq.sv rtl/lw_rf16x16_model.sv benches/sequencer_tb.sv)

if ! iverilog -g2012 -s sequencer_tb -o "$run_dir/sequencer_tb.vvp" "${sources[@]}" \
     > "$run_dir/iverilog.log" 2>&1; then
  cat "$run_dir/iverilog.log" >&2
  echo "sequencer: compile failed" >&2
  exit 1
fi

if ! (cd "$run_dir" && vvp -n sequencer_tb.vvp > sequencer_tb.log 2>&1); then
  tail -n 20 "$run_dir/sequencer_tb.log" >&2
  echo "sequencer: simulation failed" >&2
  exit 1
fi

# Figures
# Each figure must appear exactly once as "name = integer", or the run is void.
log="$run_dir/sequencer_tb.log"
grep '^sequencer_tb: ' "$log" || true
for figure in failures unknown_outputs; do
  lines=$(grep -cE "^$figure = [0-9]+\$" "$log" || true)
  if [ "$lines" != 1 ]; then
    echo "sequencer: '$figure = N' found $lines times in $log" >&2
    exit 1
  fi
  grep -E "^$figure = [0-9]+\$" "$log"
done
