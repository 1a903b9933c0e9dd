# OpenSTA run and verdict of the sta/ checks

fail() {
    echo "$check_name: FAIL: $*"
    exit 1
}

# Run sta/NAME.tcl with its output in LOG; pass on exit 0, no warning and a line matching DONE.
run_sta() {
    check_name=$1
    local log=$2 done=$3 status messages
    command -v sta >/dev/null || fail "sta not found"
    mkdir -p "$(dirname "$log")"
    rm -f "$log"

    # OpenSTA prints its warnings to stdout, so the whole output is kept and
    # searched. A crash leaves no closing line, so it can never pass.
    sta -no_init -no_splash -exit "sta/$check_name.tcl" 2>&1 | tee "$log"
    status=${PIPESTATUS[0]}

    # judge the run
    messages=$(grep -v "^$check_name" "$log" | grep -c -E 'Warning|Error')
    echo "$check_name: sta exit $status, $messages warnings and errors (log in $log)"
    [ "$status" -eq 0 ] || fail "sta exited with status $status ($(tail -n 1 "$log" | sed "s/^$check_name: //"))"
    [ "$messages" -eq 0 ] || fail "OpenSTA reported warnings or errors"
    grep -q -E "$done" "$log" || fail "$check_name.tcl did not finish"
    echo "$check_name: PASS"
}
