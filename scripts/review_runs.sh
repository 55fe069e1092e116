#!/usr/bin/env bash
# Recorded whole-circuit runs of the design review
set -uo pipefail
cd "$(dirname "$0")/.."

out=${REVIEW_DIR:-build/review}
jobs=${REVIEW_JOBS:-$(nproc)}
mkdir -p "$out"

# list the runs: corner, i_low, i_high, phase
runs=()
for phase in 0 5e-9 1e-8 1.5e-8; do
  runs+=("ff_cold 0.0005 0.02 $phase" "ff_cold 0.0005 0.012 $phase" "tt 0.0005 0.02 $phase")
done
runs+=("ff_cold 0.0005 0.006 0" "ss_hot 0.014 0.02 0")

# run each in its own folder
run_one() {
  read -r corner low high phase <<<"$1"
  name="${corner}_${low}_${high}_${phase}"
  echo "review: $name started"
  signoff sim signoff/patrol_rail.toml load_step --corner "$corner" --at i_low="$low" \
    --at i_high="$high" --at phase="$phase" --out "$2/$name" > "$2/$name.log" 2>&1
  echo "review: $name finished with status $?"
}
export -f run_one
printf '%s\n' "${runs[@]}" | xargs -P "$jobs" -I{} bash -c 'run_one "$@"' _ {} "$out"

# print the figures of every run
status=0
for run in "${runs[@]}"; do
  read -r corner low high phase <<<"$run"
  name="${corner}_${low}_${high}_${phase}"
  line=$(grep -h "^load_step" "$out/$name.log" | head -1)
  if [ -z "$line" ]; then
    echo "review: $name gave no figures"
    status=1
  else
    echo "$line"
  fi
done
exit $status
