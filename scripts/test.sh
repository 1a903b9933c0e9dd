#!/usr/bin/env bash
# Build imtau, run it on the built-in configuration and check what it wrote
set -euo pipefail
cd "$(dirname "$0")/.."
started=$SECONDS
passed=0
current=""
declare -A spent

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
    spent[$current]=$(awk -v now="$core_now" -v then="$step_started" 'BEGIN { printf "%.1f", now - then }')
    passed=$((passed + 1))
    current=""
    echo "== test: $1 passed"
}

# Core-seconds of this run by stage, and the projection for seven cells at three corners on
# 2 cores against the plan's figures (imtau architecture, "Budget"). The fits scale with the arcs
# (38 at each corner), the device sheet, switch model and model checks with the corners; the
# rest is taken as measured.
budget() {
    local log=build/logs/imtau_run.txt
    echo
    echo "== budget: core-seconds of this run and the projection for seven cells at three corners"
    [ -f "$log" ] || { echo "budget: no imtau run log, so no projection"; return 0; }
    awk -v build="${spent[set up and build]:-0}" -v unit="${spent[unit tests]:-0}" -v study="${spent[model-form study]:-0}" \
        -v checks="${spent[checks on the built models]:-0}" \
        -v pending="${spent[arc edges left out against signoff/pending]:-0}" -v sta="${spent[OpenSTA reads the library]:-0}" \
        -v yosys="${spent[Yosys maps the test design onto the library]:-0}" -v signoff="${spent[signoff run signoff/imtau.toml]:-0}" \
        -v run="${spent[imtau run on config/sg13g2.toml]:-0}" '
        /^stage sheet / || /^stage switch / { devices += $(NF - 1) }
        /^  fit [a-z0-9_]+: [0-9]+ arcs, / { arcs += $3; fits += $5 }
        END {
            corners = 3; allArcs = 38; cores = 2; busy = 0.93
            perArc = arcs ? fits / arcs : 0
            printf "%-44s %10s %10s %8s\n", "stage", "this run", "projected", "plan"
            row("build and unit tests", build + unit, build + unit, 300)
            row("device sheet and switch model", devices, devices * corners, 150)
            row("cell fits with top-load search and retries", fits, perArc * allArcs * corners, 3700)
            row("imtau itself (fitting, writing)", run - devices - fits, run - devices - fits, 0)
            row("model-form study", study, study, 150)
            row("model checks, pending, OpenSTA, Yosys", checks + pending + sta + yosys, checks * corners + pending + sta + yosys, 0)
            row("signoff run with its fault builds", signoff, signoff, 650)
            row("whole paths (not built yet)", 0, 1200, 1200)
            row("M3 HBT sheet and I/O paths (not built yet)", 0, 400, 400)
            printf "%-44s %10.1f %10.1f %8d\n", "total", total, projected, planned
            printf "budget: %d arcs at %.1f core-seconds an arc; %d arcs at %d corners would take %.0f core-seconds of fits\n",
                arcs, perArc, allArcs, corners, perArc * allArcs * corners
            printf "budget: projected %.0f core-seconds, %.1f minutes on %d cores at %.0f%% busy, against 60\n",
                projected, projected / (cores * busy) / 60, cores, busy * 100
        }
        function row(name, now, later, plan) {
            printf "%-44s %10.1f %10.1f %8s\n", name, now, later, plan ? plan : "-"
            total += now; projected += later; planned += plan
        }' "$log"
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
    budget || true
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
