#!/usr/bin/env bash
# imtau path reports on the SDF
set -u

root=$(cd "$(dirname "$0")/.." && pwd)

# resolve given files against the caller's directory
absolute() {
    case $1 in /*) echo "$1" ;; *) echo "$PWD/$1" ;; esac
}
IMTAU_LIB=$(absolute "${1:-${IMTAU_LIB:-$root/build/lib/imtau_tt.lib}}")
IMTAU_NETLIST=$(absolute "${2:-${IMTAU_NETLIST:-$root/build/synth/imtau_test.v}}")
IMTAU_SDF=$(absolute "${3:-${IMTAU_SDF:-$root/build/sdf/tt/imtau_test.sdf}}")
IMTAU_SDC=$(absolute "${4:-${IMTAU_SDC:-$root/build/sdf/imtau_test.sdc}}")
IMTAU_TOP=${IMTAU_TOP:-imtau_test}
IMTAU_CORNER=${IMTAU_CORNER:-tt}
IMTAU_PATHS_DIR=$(absolute "${IMTAU_PATHS_DIR:-$root/build/sta/paths_$IMTAU_CORNER}")
log=$(absolute "${IMTAU_PATHS_LOG:-$root/build/sta/paths_$IMTAU_CORNER.log}")
export IMTAU_LIB IMTAU_NETLIST IMTAU_SDF IMTAU_SDC IMTAU_TOP IMTAU_CORNER IMTAU_PATHS_DIR
cd "$root"

fail() {
    echo "paths: FAIL: $*"
    exit 1
}

# check inputs
[ -f "$IMTAU_LIB" ] || fail "no Liberty at $IMTAU_LIB"
[ -f "$IMTAU_NETLIST" ] || fail "no netlist at $IMTAU_NETLIST"
[ -f "$IMTAU_SDF" ] || fail "no SDF at $IMTAU_SDF"
[ -f "$IMTAU_SDC" ] || fail "no constraints at $IMTAU_SDC"
command -v sta >/dev/null || fail "sta not found"
mkdir -p "$(dirname "$log")" "$IMTAU_PATHS_DIR"
rm -f "$log"

# OpenSTA prints its warnings to stdout, so the whole output is kept and
# searched. A crash leaves no closing line, so it can never pass.
sta -no_init -no_splash -exit sta/paths.tcl 2>&1 | tee "$log"
status=${PIPESTATUS[0]}

# judge the run
messages=$(grep -v '^paths' "$log" | grep -c -E 'Warning|Error')
echo "paths: sta exit $status, $messages warnings and errors (log in $log)"
[ "$status" -eq 0 ] || fail "sta exited with status $status ($(tail -n 1 "$log" | sed 's/^paths: //'))"
[ "$messages" -eq 0 ] || fail "OpenSTA reported warnings or errors"
grep -q -E '^paths done: [0-9]+ paths in [0-9]+ groups$' "$log" || fail "paths.tcl did not finish"
echo "paths: PASS"
