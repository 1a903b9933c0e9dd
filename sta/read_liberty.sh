#!/usr/bin/env bash
# imtau Liberty read check
set -u

root=$(cd "$(dirname "$0")/.." && pwd)

# resolve a given Liberty against the caller's directory
IMTAU_LIB=${1:-${IMTAU_LIB:-$root/build/lib/imtau_tt.lib}}
case $IMTAU_LIB in /*) ;; *) IMTAU_LIB=$PWD/$IMTAU_LIB ;; esac
export IMTAU_LIB
cd "$root"

out_dir=build/sta
log=$out_dir/read_liberty.log

fail() {
    echo "read_liberty: FAIL: $*"
    exit 1
}

# check inputs
[ -f "$IMTAU_LIB" ] || fail "no Liberty at $IMTAU_LIB"
command -v sta >/dev/null || fail "sta not found"
mkdir -p "$out_dir"
rm -f "$log"

# OpenSTA prints its warnings to stdout, so the whole output is kept and
# searched. A crash leaves no closing line, so it can never pass.
sta -no_init -no_splash -exit sta/read_liberty.tcl 2>&1 | tee "$log"
status=${PIPESTATUS[0]}

# judge the run
messages=$(grep -v '^read_liberty' "$log" | grep -c -E 'Warning|Error')
echo "read_liberty: sta exit $status, $messages warnings and errors (log in $log)"
[ "$status" -eq 0 ] || fail "sta exited with status $status"
[ "$messages" -eq 0 ] || fail "OpenSTA reported warnings or errors"
grep -q -E '^read_liberty done: [0-9]+ cells$' "$log" || fail "read_liberty.tcl did not finish"
echo "read_liberty: PASS"
