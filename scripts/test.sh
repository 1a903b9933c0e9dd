#!/usr/bin/env bash
# Build imtau, run it on the built-in configuration and check what it wrote
set -euo pipefail
cd "$(dirname "$0")/.."
started=$SECONDS
passed=0
current=""
step() {
    current=$1
    echo
    echo "== test: $1"
}
done_step() {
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
build/cmake/imtau run
done_step "imtau run"

step "model-form study"
build/cmake/imtau study
done_step "model-form study"

step "arc edges left out against signoff/pending"
build/cmake/imtau pending
done_step "pending list"

step "checks on the built models"
(cd build/cmake && ctest -L model --output-on-failure)
done_step "model checks"

step "OpenSTA reads the library"
sta/read_liberty.sh build/lib/imtau_tt.lib
done_step "OpenSTA read"

step "Yosys maps the test design onto the library"
synth/map.sh build/lib/imtau_tt.lib
done_step "Yosys mapping"

step "signoff run signoff/imtau.toml"
signoff run signoff/imtau.toml
done_step "signoff"
