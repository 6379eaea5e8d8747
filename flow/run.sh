#!/usr/bin/env bash
set -euo pipefail

root=$(pwd)
out=${SIGNOFF_DIR:-build/flow}
mkdir -p "$out"
out=$(cd "$out" && pwd)
work=$out/orfs
cores=2

fail() {
    echo "flow: $1" >&2
    exit 1
}

# TOOLS
[ -n "${FLOW_HOME:-}" ] || fail "FLOW_HOME is not set (it must name the OpenROAD-flow-scripts flow folder)"
[ -f "$FLOW_HOME/Makefile" ] || fail "$FLOW_HOME/Makefile does not exist (FLOW_HOME must name the ORFS flow folder)"
for tool in openroad yosys klayout make python3 signoff; do
    command -v $tool >/dev/null || fail "$tool is not on PATH"
done

# The constraints source signoff's SDC procedures, which lie beside its installed command.
SIGNOFF_SDC=$(dirname "$(dirname "$(readlink -f "$(command -v signoff)")")")/sdc.tcl
[ -f "$SIGNOFF_SDC" ] || fail "signoff's sdc.tcl is not at $SIGNOFF_SDC"
export SIGNOFF_SDC
[ -f rtl/files.f ] || fail "run from the project root (rtl/files.f is missing)"

# STOCK FLOW
# Every run starts from an empty work folder, so make never reuses a step of an older run.
rm -rf "$work"
mkdir -p "$work"
start=$(date +%s)
# The flow's tools run on two cores, so each takes a slot of the benches' pool for the second.
(cd "$work" && python3 "$root/benches/slots.py" make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    FLOW_HOME="$FLOW_HOME" WORK_HOME="$work" NUM_CORES="$cores" \
    OPENROAD_EXE="$(command -v openroad)" YOSYS_EXE="$(command -v yosys)") >"$out/flow.log" 2>&1 ||
    { tail -n 40 "$out/flow.log" >&2; fail "the stock flow stopped (log: $out/flow.log)"; }
echo "flow: stock flow done in $(( $(date +%s) - start )) s" >&2

results=$work/results/ihp-sg13g2/pll_logic/base
logs=$work/logs/ihp-sg13g2/pll_logic/base
reports=$work/reports/ihp-sg13g2/pll_logic/base
libs=$FLOW_HOME/platforms/ihp-sg13g2/lib
for file in 6_final.odb 6_final.spef 6_final.gds 1_2_yosys.v; do
    [ -s "$results/$file" ] || fail "the flow wrote no $file"
done

# DETAILED ROUTING
[ -f "$logs/5_2_route.log" ] || fail "no detailed-route log"
drc=$(grep -oE 'Number of violations = [0-9]+' "$logs/5_2_route.log" | tail -n 1 | grep -oE '[0-9]+$') ||
    fail "no violation count in the detailed-route log"

# ONE CORNER A SESSION
declare -A lib=([slow]=sg13g2_stdcell_slow_1p08V_125C.lib [fast]=sg13g2_stdcell_fast_1p32V_m40C.lib
    [typ]=sg13g2_stdcell_typ_1p20V_25C.lib)
figure() {
    grep -oE "^$1 = -?[0-9.]+(e-?[0-9]+)?$" "$out/$2.log" | tail -n 1 | sed 's/.* = //' | grep . ||
        fail "no $1 in $out/$2.log"
}
for corner in slow fast typ; do
    FLOW_CORNER=$corner FLOW_LIBS="$libs/${lib[$corner]}" FLOW_RESULTS=$results FLOW_REPORTS=$reports \
        FLOW_SDC=$root/flow/constraint.sdc \
        python3 benches/slots.py openroad -no_init -threads "$cores" -exit flow/corner.tcl >"$out/$corner.log" 2>&1 ||
        { tail -n 20 "$out/$corner.log" >&2; fail "the $corner session stopped"; }
done
setup_slow=$(figure setup_slack slow)
hold_slow=$(figure hold_slack slow)
setup_fast=$(figure setup_slack fast)
hold_fast=$(figure hold_slack fast)
antenna=$(figure antenna_violations slow)
unrouted=$(figure unrouted_nets slow)
cells=$(figure cells slow)
area=$(figure area_um2 slow)
power=$(figure power_mw typ)

# KLAYOUT DRC
# The kit's minimal deck, as the platform names it, on the final GDS. Its global density rules are
# counted apart: the block has no fill of its own, and density is judged on the chip after its fill.
python3 benches/slots.py klayout -zz -rd in_gds="$results/6_final.gds" -rd report_file="$reports/6_drc.lyrdb" -rd threads="$cores" \
    -r "$FLOW_HOME/platforms/ihp-sg13g2/drc/sg13g2_minimal.lydrc" >"$out/drc.log" 2>&1 ||
    { tail -n 20 "$out/drc.log" >&2; fail "KLayout DRC stopped"; }
[ -s "$reports/6_drc.lyrdb" ] || fail "KLayout DRC wrote no report"
read -r klayout_drc klayout_density < <(python3 - "$reports/6_drc.lyrdb" <<'PY'
import sys
import xml.etree.ElementTree as tree

root = tree.parse(sys.argv[1]).getroot()
density = {c.findtext("name").strip("'") for c in root.iter("category")
           if any(word in (c.findtext("description") or "").lower() for word in ("density", "coverage"))}
rules = [item.findtext("category").strip("'") for item in root.find("items").iter("item")]
print(sum(rule not in density for rule in rules), sum(rule in density for rule in rules))
PY
) || fail "the KLayout DRC report could not be read"
[ -n "$klayout_density" ] || fail "the KLayout DRC report could not be read"

# FIGURES
worst() { python3 -c "import sys; print(min(float(v) for v in sys.argv[1:]))" "$@"; }
echo "drc_violations = $drc"
echo "antenna_violations = $antenna"
echo "unrouted_nets = $unrouted"
echo "klayout_drc_violations = $klayout_drc"
echo "klayout_density_violations = $klayout_density"
echo "violations = $((drc + antenna + unrouted + klayout_drc))"
echo "setup_slack_slow_ns = $setup_slow"
echo "setup_slack_fast_ns = $setup_fast"
echo "hold_slack_slow_ns = $hold_slow"
echo "hold_slack_fast_ns = $hold_fast"
echo "setup_slack_ns = $(worst "$setup_slow" "$setup_fast")"
echo "hold_slack_ns = $(worst "$hold_slow" "$hold_fast")"
echo "cells = $cells"
echo "area_um2 = $area"
echo "power_mw = $power"
echo "flow_minutes = $(( ($(date +%s) - start + 59) / 60 ))"

# PROCESSOR TIME
source "$root/benches/cpu_s.sh"
print_cpu_s
