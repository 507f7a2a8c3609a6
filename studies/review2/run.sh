#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# run.sh : rerun the second-review decks at their corners
# ---------------------------------------------------------------------------
set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
runs=${RUNS:-/tmp/review2_runs}
combined=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.tech/combined

# ---------------------------------------------------------------------------
# Corners
# ---------------------------------------------------------------------------
# The combined library loads nominal resistors at every process corner, so
# the res and cap parameter files are included after it to match the spec.
write_corner() {
    local corner=$1 file=$2 process res cap temp vsupply iclk
    case $corner in
        tt)      process=tt; res=nom;  cap=nom;  temp=27;  vsupply=1.8;  iclk=45.5u ;;
        ss_hot)  process=ss; res=high; cap=high; temp=125; vsupply=1.62; iclk=40.9u ;;
        ff_cold) process=ff; res=low;  cap=low;  temp=-40; vsupply=1.98; iclk=50u ;;
        *) echo "unknown corner $corner" >&2; return 1 ;;
    esac
    cat > "$file" <<END
* $corner
.lib $combined/sky130.lib.spice $process
.include $combined/continuous/parameters_res_$res.spice
.include $combined/continuous/parameters_cap_$cap.spice
.temp $temp
.param vsupply = $vsupply
.param iclk = $iclk
END
}

# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------
declare -A corners=(
    [case1_vddi]="ff_cold tt ss_hot"
    [case2_hold_noise]="ss_hot"
    [case3_threshold]="ff_cold tt ss_hot"
    [case4_first_gate]="ff_cold"
)
decks=("$@")
[ ${#decks[@]} -eq 0 ] && decks=(case1_vddi case2_hold_noise case3_threshold case4_first_gate)

for deck in "${decks[@]}"; do
    for corner in ${corners[$deck]}; do
        folder=$runs/$deck/$corner
        rm -rf "$folder"
        mkdir -p "$folder"
        cp "$here/$deck.sp" "$folder/"
        write_corner "$corner" "$folder/corner.inc"

        # one thread per run, set again in each deck
        echo "set num_threads=1" > "$folder/.spiceinit"
        (cd "$folder" && ngspice -b "$deck.sp" > log 2>&1)

        grep -E '^[a-z][a-z0-9_]* = ' "$folder/log" > "$folder/figures.txt" \
            || { echo "$deck $corner printed no figure, see $folder/log" >&2; exit 1; }
        echo "== $deck $corner"
        cat "$folder/figures.txt"
    done
done
