#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# run.sh : extract the metal2 wires with the kit's Magic tech file
# ---------------------------------------------------------------------------
set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
runs=${RUNS:-/tmp/metal2_wires_runs}
rc=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.tech/magic/sky130A.magicrc

rm -rf "$runs"
mkdir -p "$runs"
cp "$here/wires.tcl" "$runs/"
(cd "$runs" && magic -dnull -noconsole -rcfile "$rc" wires.tcl > magic.log 2>&1)
grep '^C' "$runs/wires.spice" | sort -k2
