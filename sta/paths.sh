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
. sta/run_sta.sh
check_name=paths

# check inputs
[ -f "$IMTAU_LIB" ] || fail "no Liberty at $IMTAU_LIB"
[ -f "$IMTAU_NETLIST" ] || fail "no netlist at $IMTAU_NETLIST"
[ -f "$IMTAU_SDF" ] || fail "no SDF at $IMTAU_SDF"
[ -f "$IMTAU_SDC" ] || fail "no constraints at $IMTAU_SDC"
mkdir -p "$IMTAU_PATHS_DIR"

run_sta paths "$log" '^paths done: [0-9]+ paths in [0-9]+ groups$'
