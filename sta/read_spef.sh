#!/usr/bin/env bash
# imtau SPEF read check
set -u

root=$(cd "$(dirname "$0")/.." && pwd)

# resolve given files against the caller's directory
absolute() {
    case $1 in /*) echo "$1" ;; *) echo "$PWD/$1" ;; esac
}
IMTAU_LIB=$(absolute "${1:-${IMTAU_LIB:-$root/build/lib/imtau_tt.lib}}")
IMTAU_NETLIST=$(absolute "${2:-${IMTAU_NETLIST:-$root/build/synth/imtau_test.v}}")
IMTAU_SPEF=$(absolute "${3:-${IMTAU_SPEF:-$root/build/wire/imtau_test.spef}}")
IMTAU_WIRES=$(absolute "${4:-${IMTAU_WIRES:-$root/tests/cases/design/imtau_test.wires}}")
IMTAU_TOP=${IMTAU_TOP:-imtau_test}
log=$(absolute "${IMTAU_SPEF_LOG:-$root/build/sta/read_spef.log}")
export IMTAU_LIB IMTAU_NETLIST IMTAU_SPEF IMTAU_WIRES IMTAU_TOP
cd "$root"
. sta/run_sta.sh
check_name=read_spef

# check inputs
[ -f "$IMTAU_LIB" ] || fail "no Liberty at $IMTAU_LIB"
[ -f "$IMTAU_NETLIST" ] || fail "no netlist at $IMTAU_NETLIST"
[ -f "$IMTAU_SPEF" ] || fail "no SPEF at $IMTAU_SPEF"
[ -f "$IMTAU_WIRES" ] || fail "no wire description at $IMTAU_WIRES"

run_sta read_spef "$log" '^read_spef done: [0-9]+ nets within [0-9.]+%$'
