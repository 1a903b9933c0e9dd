#!/usr/bin/env bash
# imtau delay calculation benchmark
set -u

root=$(cd "$(dirname "$0")/../../.." && pwd)

# resolve given files against the caller's directory
absolute() {
    case $1 in /*) echo "$1" ;; *) echo "$PWD/$1" ;; esac
}
out_dir=$(absolute "${1:-$root/build/bench}")
imtau=$(absolute "${IMTAU:-$root/build/cmake/imtau}")
cd "$root"

top=imtau_bench
corner=tt
liberty=build/lib/imtau_${corner}.lib
netlist=$out_dir/$top.v
wires=$out_dir/$top.wires
spef=build/wire/$top.spef
sdf=build/sdf/$corner/$top.sdf
sdc=build/sdf/$top.sdc
summary=$out_dir/run_bench.txt

fail() {
    echo "run_bench: FAIL: $*"
    exit 1
}

# Take the last core this script may run on, because core 0 usually serves
# most interrupts.
if [ -z "${BENCH_CORE:-}" ]; then
    BENCH_CORE=$(taskset -pc $$ 2>/dev/null | sed 's/.*: *//; s/.*[,-]//')
fi
case $BENCH_CORE in
    '' | *[!0-9]*) fail "BENCH_CORE must name one core, not '$BENCH_CORE'" ;;
esac

# Read wall seconds, core-seconds and peak memory from the report of
# /usr/bin/time -v, and fail on any field that is missing.
read_time() {
    local file=$1 fields
    fields=$(awk -F': ' '
        /Elapsed \(wall clock\) time/ {
            count = split($NF, part, ":")
            wall = count == 3 ? part[1] * 3600 + part[2] * 60 + part[3] : part[1] * 60 + part[2]
            found++
        }
        /User time \(seconds\)/ { user = $NF; found++ }
        /System time \(seconds\)/ { kernel = $NF; found++ }
        /Maximum resident set size \(kbytes\)/ { peak = $NF; found++ }
        /Exit status/ { status = $NF; found++ }
        END { if (found == 5) printf "%.2f %.2f %d %d\n", wall, user + kernel, peak, status }
    ' "$file")
    ! grep -q "terminated by signal" "$file" || fail "$(grep "terminated by signal" "$file") ($file)"
    [ -n "$fields" ] || fail "cannot read wall time, core time, peak memory and exit status from $file"
    read -r wall core_seconds peak status <<< "$fields"
    [ "$status" -eq 0 ] || fail "$file gives exit status $status"
}

mebibytes() {
    awk -v kilobytes="$1" 'BEGIN { printf "%.1f", kilobytes / 1024 }'
}

# print the last line of a log that says more than where to find help
last_line() {
    grep -v "^Run with --help" "$1" | tail -n 1
}

# Run a command pinned to the benchmark core under /usr/bin/time -v, with its
# output in a log.
timed_run() {
    local name=$1
    shift
    echo "run_bench: timing $name on core $BENCH_CORE (log in $out_dir/$name.log)"
    if ! taskset -c "$BENCH_CORE" /usr/bin/time -v -o "$out_dir/$name.time" "$@" > "$out_dir/$name.log" 2>&1 < /dev/null; then
        local reason
        reason=$(grep -h -o "terminated by signal [0-9]*" "$out_dir/$name.time" 2>/dev/null)
        fail "$name failed (${reason:-$(last_line "$out_dir/$name.log")})"
    fi
}

# check tools and inputs
[ -x /usr/bin/time ] || fail "/usr/bin/time not found"
command -v taskset >/dev/null || fail "taskset not found"
command -v sta >/dev/null || fail "sta not found"
command -v git >/dev/null || fail "git not found"
[ -x "$imtau" ] || fail "no imtau binary at $imtau (set IMTAU)"
[ -f "$liberty" ] || fail "no Liberty at $liberty (run imtau run)"
commit=$(git rev-parse --short HEAD 2>/dev/null) || fail "cannot read the commit of $root"
[ -z "$(git status --porcelain --untracked-files=no 2>/dev/null)" ] || commit="$commit with uncommitted changes"
skip_imtau=${BENCH_SKIP_IMTAU:-0}

# Look for the subcommands in the help text, because an unknown subcommand
# followed by --help still exits with status 0.
subcommands=$("$imtau" --help 2>/dev/null | awk '$0 == "Subcommands:" { listed = 1; next } listed && NF { print $1 }')
echo "$subcommands" | grep -q -x wire || fail "$imtau has no wire subcommand"
if [ "$skip_imtau" != 1 ]; then
    echo "$subcommands" | grep -q -x sdf || fail "$imtau has no sdf subcommand (set BENCH_SKIP_IMTAU=1 to time OpenSTA alone)"
fi
mkdir -p "$out_dir" || fail "cannot create $out_dir"

# generate the design if it is missing
if [ ! -f "$netlist" ] || [ ! -f "$wires" ]; then
    tests/cases/bench/make_bench.sh "${BENCH_COPIES:-1205}" "$out_dir" || fail "make_bench.sh could not write $netlist"
fi
instances=$(awk '$NF == "(" && NF == 3 && $1 !~ /^\./ { count++ } END { print count + 0 }' "$netlist")
[ "$instances" -gt 0 ] || fail "no instances in $netlist"
echo "run_bench: $netlist has $instances instances"

# write the SPEF of the description
rm -f "$spef"
echo "run_bench: writing $spef with $imtau wire"
taskset -c "$BENCH_CORE" "$imtau" wire --wires "$wires" --netlist "$netlist" --top "$top" > "$out_dir/imtau_wire.log" 2>&1 < /dev/null ||
    fail "imtau wire failed on $wires ($(last_line "$out_dir/imtau_wire.log"))"
[ -f "$spef" ] || fail "imtau wire wrote no $spef"

# time the imtau delay calculator
if [ "$skip_imtau" != 1 ]; then
    rm -f "$sdf" "$sdc"
    timed_run imtau_sdf "$imtau" sdf --netlist "$netlist" --wires "$wires" --top "$top"
    [ -f "$sdf" ] || fail "imtau sdf wrote no $sdf"
    [ -f "$sdc" ] || fail "imtau sdf wrote no $sdc"
    read_time "$out_dir/imtau_sdf.time"
    imtau_wall=$wall imtau_core=$core_seconds imtau_peak=$peak
    cells=$(grep -o '(INSTANCE' "$sdf" | wc -l)
    echo "run_bench: $sdf has $cells INSTANCE entries"
    [ "$cells" -ge "$instances" ] || fail "$sdf has $cells INSTANCE entries for $instances instances"
fi

# time OpenSTA on the same netlist, SPEF and boundary
boundary=
if [ -f "$sdc" ]; then
    boundary=$sdc
fi
timed_run sta env IMTAU_LIB="$liberty" IMTAU_NETLIST="$netlist" IMTAU_SPEF="$spef" IMTAU_TOP="$top" IMTAU_SDC="$boundary" \
    sta -no_init -no_splash -exit tests/cases/bench/sta_bench.tcl
read_time "$out_dir/sta.time"
sta_wall=$wall sta_core=$core_seconds sta_peak=$peak
grep '^sta_bench' "$out_dir/sta.log"
warnings=$(grep -c 'Warning' "$out_dir/sta.log")
errors=$(grep -c 'Error' "$out_dir/sta.log")
echo "run_bench: OpenSTA printed $warnings warnings and $errors errors"
[ "$warnings" -eq 0 ] && [ "$errors" -eq 0 ] || fail "OpenSTA reported warnings or errors (see $out_dir/sta.log)"
grep -q "^sta_bench: $instances instances$" "$out_dir/sta.log" || fail "OpenSTA did not link $instances instances"
grep -q '^sta_bench done: worst arrival' "$out_dir/sta.log" || fail "sta_bench.tcl did not finish"

# report the figures
{
    echo "run_bench: commit $commit, $instances instances, core $BENCH_CORE, boundary from ${boundary:-sta_bench.tcl}"
    printf "run_bench: %-10s %10s %14s %14s\n" run "wall s" "core-seconds" "peak RSS MiB"
    if [ "$skip_imtau" != 1 ]; then
        printf "run_bench: %-10s %10.2f %14.2f %14s\n" "imtau sdf" "$imtau_wall" "$imtau_core" "$(mebibytes "$imtau_peak")"
    fi
    printf "run_bench: %-10s %10.2f %14.2f %14s\n" OpenSTA "$sta_wall" "$sta_core" "$(mebibytes "$sta_peak")"
    if [ "$skip_imtau" != 1 ]; then
        awk -v imtau_wall="$imtau_wall" -v sta_wall="$sta_wall" -v imtau_peak="$imtau_peak" -v sta_peak="$sta_peak" 'BEGIN {
            printf "run_bench: imtau/OpenSTA wall %.3f, peak memory %.3f\n", imtau_wall / sta_wall, imtau_peak / sta_peak
        }'
    fi
} | tee "$summary"
echo "run_bench: PASS"
