#!/usr/bin/env bash
# imtau benchmark design
set -u

root=$(cd "$(dirname "$0")/../../.." && pwd)
here=$root/tests/cases/bench

# resolve given files against the caller's directory
absolute() {
    case $1 in /*) echo "$1" ;; *) echo "$PWD/$1" ;; esac
}
copies=${1:-1205}
out_dir=$(absolute "${2:-$root/build/bench}")
netlist=$(absolute "${IMTAU_NETLIST:-$root/build/synth/imtau_test.v}")
wires=$(absolute "${IMTAU_WIRES:-$root/tests/cases/design/imtau_test.wires}")
top=imtau_bench
cd "$root"

fail() {
    echo "make_bench: FAIL: $*"
    exit 1
}

# Count instances as lines of the form "CELL NAME (", which is how Yosys and
# this script both write them.
count_instances() {
    awk '$NF == "(" && NF == 3 && $1 !~ /^\./ { count++ } END { print count + 0 }' "$1"
}
count_nets() {
    awk '{ sub(/#.*/, "") } NF && !($1 in seen) { seen[$1]; count++ } END { print count + 0 }' "$1"
}

# check inputs
case $copies in
    '' | *[!0-9]* | 0) fail "COPIES must be a positive whole number, not '$copies'" ;;
esac
[ -f "$netlist" ] || fail "no netlist at $netlist (run synth/map.sh)"
[ -f "$wires" ] || fail "no wire description at $wires"
command -v awk >/dev/null || fail "awk not found"
mkdir -p "$out_dir" || fail "cannot create $out_dir"

source_instances=$(count_instances "$netlist")
source_nets=$(count_nets "$wires")
[ "$source_instances" -gt 0 ] || fail "no instances in $netlist"
[ "$source_nets" -gt 0 ] || fail "no nets in $wires"
echo "make_bench: $netlist has $source_instances instances, $wires has $source_nets nets"
echo "make_bench: writing $copies copies as module $top to $out_dir"

# Write beside the outputs first. A refused result stays as .part, and the
# outputs are left as they were.
out_netlist=$out_dir/$top.v
out_wires=$out_dir/$top.wires
awk -v copies="$copies" -v top="$top" -v source="${netlist#"$root"/}" -f "$here/bench_netlist.awk" \
    "$netlist" > "$out_netlist.part" || fail "could not copy $netlist"
awk -v copies="$copies" -v source="${wires#"$root"/}" -f "$here/bench_wires.awk" \
    "$wires" > "$out_wires.part" || fail "could not copy $wires"

# check the counts
instances=$(count_instances "$out_netlist.part")
nets=$(count_nets "$out_wires.part")
echo "make_bench: $instances instances in $out_netlist.part, $nets nets in $out_wires.part"
[ "$instances" -eq $((copies * source_instances)) ] ||
    fail "$out_netlist.part has $instances instances, expected $copies x $source_instances"
[ "$nets" -eq $((copies * source_nets)) ] ||
    fail "$out_wires.part has $nets nets, expected $copies x $source_nets"

mv "$out_netlist.part" "$out_netlist" && mv "$out_wires.part" "$out_wires" || fail "cannot move the outputs into $out_dir"
echo "make_bench: wrote $out_netlist and $out_wires"
echo "make_bench: PASS"
