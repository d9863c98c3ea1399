#!/usr/bin/env bash
# ============================================================================
# run_study.sh  Tap jump, fine step and input ramp runs at tt
# ============================================================================

set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
study=$root/benches/study
folder=$root/build/study/tap_jump
export root study folder

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

runs=(
    "jump          tap_jump.sp   -D case=jump"
    "tap_only      tap_jump.sp   -D case=tap_only"
    "zero          tap_jump.sp   -D case=zero"
    "tap_15_top    tap_jump.sp   -D case=tap_15_top"
    "jump_late     tap_jump.sp   -D case=jump -D t_jump=8.29e-9"
    "tap_only_late tap_jump.sp   -D case=tap_only -D t_jump=8.29e-9"
    "fine_tap_0    fine_step.sp  -D tap=0"
    "fine_tap_1    fine_step.sp  -D tap=1"
    "input_ramp    input_ramp.sp"
)

# Runs named on the command line, or every run
chosen=()
for run in "${runs[@]}"; do
    name=${run%% *}
    if [[ $# -eq 0 ]] || [[ " $* " == *" $name "* ]]; then
        chosen+=("$run")
    fi
done
if [[ ${#chosen[@]} -eq 0 ]]; then
    echo "usage: run_study.sh [jump|tap_only|zero|tap_15_top|jump_late|tap_only_late|fine_tap_0|fine_tap_1|input_ramp ...]" >&2
    exit 2
fi

# ----------------------------------------------------------------------------
# Netlist and ngspice setup
# ----------------------------------------------------------------------------

tclsh "$study/ring_first_cut.tcl"
mkdir -p "$folder"
cat > "$folder/.spiceinit" <<EOF
osdi '${PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi'
setcs sourcepath = ( \$sourcepath ${PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/models )
set num_threads=1
EOF

# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------

simulate() {
    local name=$1 deck=$2
    shift 2
    cd "$folder"
    echo "run_study: $name started"
    /usr/bin/time -f "wall = %e s, user = %U s" -o "$name.time" \
        env SPICE_USERINIT_DIR="$folder" ngspice -b "$@" "$study/$deck" > "$name.log" 2>&1 || true
    echo "run_study: $name done, $(cat "$name.time")"
}
export -f simulate

# Three runs at a time, because other work shares the machine
printf '%s\n' "${chosen[@]}" | xargs -P 3 -L 1 bash -c 'simulate "$@"' simulate

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

for run in "${chosen[@]}"; do
    name=${run%% *}
    echo "== $name ($(cat "$folder/$name.time"))"
    grep -E '^(case|t_jump|edges|edges_after_jump|period_(before|settled|after_shortest|after_longest)|period_fine_[0-9]+|step_[0-9a-z_]+|tap|rises_[a-z]+_[a-z0-9_]+|swing_[a-z]+_[a-z0-9_]+|r_[np]_[0-9]+_[0-9]+) = ' \
        "$folder/$name.log" || echo "run_study: $name printed no figures; see $folder/$name.log"
done
