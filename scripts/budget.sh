#!/usr/bin/env bash
# CI budget table from the core-seconds of a run
#
# usage: scripts/budget.sh [--partial] IMTAU_RUN_LOG STEPS
#
# IMTAU_RUN_LOG is the output of imtau run, STEPS has one line per step of scripts/test.sh: its
# core-seconds, a tab and its name. Every step must be there, unless --partial is given for a run
# that stopped early. The projection is for seven cells at three corners on 2 cores,
# beside the plan's figures (imtau architecture, "Budget"). The fits scale with the arcs, 38 at each
# corner, and the device sheet, switch model, model checks, wire steps and SDF steps with the
# corners; every other step is taken as measured.
set -euo pipefail
partial=0
if [ "${1:-}" = --partial ]; then
    partial=1
    shift
fi
usage="usage: scripts/budget.sh [--partial] IMTAU_RUN_LOG STEPS"
log=${1:?$usage}
steps=${2:?$usage}
for file in "$log" "$steps"; do
    [ -r "$file" ] || { echo "budget: cannot read $file" >&2; exit 1; }
done
[ -s "$steps" ] || { echo "budget: $steps holds no steps" >&2; exit 1; }

awk -F '\t' -v partial="$partial" '
    # steps of scripts/test.sh
    FNR == NR {
        if (NF != 2 || $1 !~ /^[0-9]+(\.[0-9]+)?$/) {
            printf "budget: %s:%d: not core-seconds, a tab and a step name\n", FILENAME, FNR > "/dev/stderr"
            bad = 1; exit 1
        }
        spent[$2] = $1
        next
    }

    # stage lines and the fits of each corner in imtau run
    FNR == 1 { FS = " "; $0 = $0 }
    /^stage sheet / || /^stage switch / { devices += $(NF - 1); stages++ }
    /^  fit [A-Za-z0-9_]+: [0-9]+ arcs, / { arcs += $3; fits += $5; corners++ }

    END {
        if (bad) exit 1
        if (!stages || !corners) {
            printf "budget: %s holds no stage lines or no fit lines of imtau run\n", FILENAME > "/dev/stderr"
            exit 1
        }
        split("set up and build|unit tests|imtau run on config/sg13g2.toml|model-form study|misses against signoff/pending|" \
              "checks on the built models|OpenSTA reads the library|Yosys maps the test design onto the library|" \
              "wire description of the test design|wire term of the test design against ngspice|" \
              "wire term of the single chains against ngspice|OpenSTA reads the SPEF|" \
              "SDF of the test design|OpenSTA times the SDF|signoff run signoff/imtau.toml", needed, "|")
        for (i in needed)
            if (!(needed[i] in spent) && !partial) {
                printf "budget: no core-seconds for step \"%s\"\n", needed[i] > "/dev/stderr"
                exit 1
            }
        build = spent["set up and build"] + spent["unit tests"]
        run = spent["imtau run on config/sg13g2.toml"]
        checks = spent["checks on the built models"]
        others = spent["misses against signoff/pending"] + spent["OpenSTA reads the library"] \
                 + spent["Yosys maps the test design onto the library"]
        wires = spent["wire description of the test design"] + spent["wire term of the test design against ngspice"] \
                + spent["wire term of the single chains against ngspice"] + spent["OpenSTA reads the SPEF"]
        calculator = spent["SDF of the test design"] + spent["OpenSTA times the SDF"]
        allCorners = 3; allArcs = 38; cores = 2; busy = 0.93
        perArc = fits / arcs

        printf "%-44s %10s %10s %8s\n", "step", "this run", "projected", "plan"
        row("build and unit tests", build, build, 300)
        row("device sheet and switch model", devices, devices * allCorners, 150)
        row("cell fits with top-load search and retries", fits, perArc * allArcs * allCorners, 3700)
        row("imtau itself (fitting, writing)", run - devices - fits, run - devices - fits, 0)
        row("model-form study", spent["model-form study"], spent["model-form study"], 150)
        row("model checks", checks, checks * allCorners, 0)
        row("pending, OpenSTA, Yosys", others, others, 0)
        row("wire term, its checks and the SPEF read", wires, wires * allCorners, 0)
        row("SDF and OpenSTA'"'"'s paths on it", calculator, calculator * allCorners, 0)
        row("signoff run with its fault builds", spent["signoff run signoff/imtau.toml"], spent["signoff run signoff/imtau.toml"], 650)
        row("whole paths (not built yet)", 0, 1200, 1200)
        row("M3 HBT sheet and I/O paths (not built yet)", 0, 400, 400)
        printf "%-44s %10.1f %10.1f %8d\n", "total", total, projected, planned
        printf "budget: %d arcs at %.1f core-seconds an arc; %d arcs at %d corners would take %.0f core-seconds of fits\n",
            arcs, perArc, allArcs, allCorners, perArc * allArcs * allCorners
        printf "budget: projected %.0f core-seconds, %.1f minutes on %d cores at %.0f%% busy, against 60\n",
            projected, projected / (cores * busy) / 60, cores, busy * 100
    }
    function row(name, now, later, plan) {
        printf "%-44s %10.1f %10.1f %8s\n", name, now, later, plan ? plan : "-"
        total += now; projected += later; planned += plan
    }' "$steps" "$log"
