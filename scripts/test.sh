#!/usr/bin/env bash
# Build imtau, run it on the built-in configuration and check what it wrote
set -euo pipefail
cd "$(dirname "$0")/.."
started=$SECONDS
passed=0
current=""

# Core-seconds of every finished child process so far, user and system. times runs in this shell,
# because a subshell has no children of its own, and awk reads what it wrote.
core_seconds() {
    mkdir -p build/logs
    times > build/logs/times.txt
    core_now=$(awk 'NR == 2 { split($1, user, "m"); split($2, kernel, "m"); printf "%.1f", user[1] * 60 + user[2] + kernel[1] * 60 + kernel[2] }' \
        build/logs/times.txt)
}
step() {
    current=$1
    core_seconds
    step_started=$core_now
    echo
    echo "== test: $1"
}
done_step() {
    core_seconds
    awk -v now="$core_now" -v then="$step_started" -v name="$current" 'BEGIN { printf "%.1f\t%s\n", now - then, name }' \
        >> build/logs/steps.txt
    passed=$((passed + 1))
    current=""
    echo "== test: $1 passed"
}

# Print the pending list, the wall time and the counts however the run ends. The run stops at
# the first step that fails (set -e), so this names that step and keeps its exit status.
finish() {
    local status=$?
    local failed=0 which=""
    if [ "$status" -ne 0 ]; then
        failed=1
        which=" (${current:-outside the steps})"
        echo
        echo "== test: ${current:-a command outside the steps} failed (exit status $status)"
    fi
    if [ "$status" -ne 0 ] && [ -f build/logs/imtau_run.txt ] && [ -f build/logs/steps.txt ]; then
        echo
        echo "== budget of the steps that ran"
        scripts/budget.sh --partial build/logs/imtau_run.txt build/logs/steps.txt || true
    fi
    echo
    echo "== signoff/pending: what is not met yet"
    cat signoff/pending || true
    echo
    echo "== test: $((SECONDS - started)) s wall"
    times
    echo "checks: $passed passed, $failed failed$which"
    exit "$status"
}
trap finish EXIT

step "set up and build"
bash scripts/setup.sh
done_step "build"

step "unit tests"
(cd build/cmake && ctest -L unit --output-on-failure -j "$(nproc)")
done_step "unit tests"

step "imtau run on config/sg13g2.toml"
mkdir -p build/logs
build/cmake/imtau run | tee build/logs/imtau_run.txt
done_step "imtau run"

step "model-form study"
build/cmake/imtau study
done_step "model-form study"

step "OpenSTA reads the library"
sta/read_liberty.sh build/lib/imtau_tt.lib
done_step "OpenSTA read"

step "Yosys maps the test design onto the library"
synth/map.sh build/lib/imtau_tt.lib
done_step "Yosys mapping"

# The committed description must equal this one; signoff's rebuilt check compares them.
step "wire description of the test design"
build/cmake/design_wires config/sg13g2.toml build/synth/imtau_test.v build/wire/imtau_test.wires
done_step "wire description"

step "wire term of the test design against ngspice"
build/cmake/imtau wire --check
done_step "wire term of the test design"

step "wire term of the single chains against ngspice"
build/cmake/imtau wire --wires tests/cases/wire/chains.wires --netlist none --check
done_step "wire term of the single chains"

step "OpenSTA reads the SPEF"
sta/read_spef.sh
done_step "OpenSTA SPEF read"

step "SDF of the test design"
build/cmake/imtau sdf
done_step "SDF"

step "OpenSTA times the SDF"
sta/paths.sh
done_step "OpenSTA paths"

step "misses against signoff/pending"
build/cmake/imtau pending
done_step "pending list"

step "checks on the built models"
(cd build/cmake && ctest -L model --output-on-failure)
done_step "model checks"

step "signoff run signoff/imtau.toml"
signoff run signoff/imtau.toml
done_step "signoff"

step "budget: core-seconds of this run and the projection for seven cells at three corners"
scripts/budget.sh build/logs/imtau_run.txt build/logs/steps.txt
done_step "budget"
