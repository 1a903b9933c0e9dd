#!/usr/bin/env bash
# imtau test design synthesis
set -u

root=$(cd "$(dirname "$0")/.." && pwd)

# resolve a given Liberty against the caller's directory
liberty=${1:-${IMTAU_LIB:-$root/build/lib/imtau_tt.lib}}
case $liberty in /*) ;; *) liberty=$PWD/$liberty ;; esac
cd "$root"

out_dir=build/synth
log=$out_dir/map.log

fail() {
    echo "map: FAIL: $*"
    exit 1
}

# check inputs
[ -f "$liberty" ] || fail "no Liberty at $liberty"
command -v yosys >/dev/null || fail "yosys not found"
mkdir -p "$out_dir"
rm -f "$log" "$out_dir/imtau_test.v" "$out_dir/imtau_test.stat"
echo "map: library $liberty"
echo "map: design tests/cases/design/imtau_test.v"

# Run with a short TMPDIR, because the ABC step of Yosys can hang when the
# temporary directory path is long.
echo "map: running yosys (log in $log)"
IMTAU_LIB=$liberty \
IMTAU_DESIGN_DIR=tests/cases/design \
IMTAU_NETLIST=$out_dir/imtau_test.v \
IMTAU_STAT=$out_dir/imtau_test.stat \
TMPDIR=/tmp \
    yosys -q -l "$log" -c synth/map.tcl
status=$?

# judge the run
errors=$(grep -c 'ERROR' "$log" 2>/dev/null)
warnings=$(grep -c '^Warning:' "$log" 2>/dev/null)
echo "map: yosys exit $status, ${errors:-0} errors, ${warnings:-0} warnings"
[ "$status" -eq 0 ] || fail "yosys exited with status $status"
[ "${errors:-0}" -eq 0 ] || fail "ERROR in $log"
grep -q '^map.tcl done' "$log" || fail "map.tcl did not finish"
[ -s "$out_dir/imtau_test.v" ] || fail "no netlist written"

# report cell counts
echo "map: cells in $out_dir/imtau_test.v"
awk '/ cells$/ { counting = 1 } counting && NF == 0 { exit } counting { print "map:   " $0 }' \
    "$out_dir/imtau_test.stat"
echo "map: PASS"
