#!/usr/bin/env bash
# imtau Liberty read check
set -u

root=$(cd "$(dirname "$0")/.." && pwd)

# resolve a given Liberty against the caller's directory
IMTAU_LIB=${1:-${IMTAU_LIB:-$root/build/lib/imtau_tt.lib}}
case $IMTAU_LIB in /*) ;; *) IMTAU_LIB=$PWD/$IMTAU_LIB ;; esac
export IMTAU_LIB
cd "$root"
. sta/run_sta.sh
check_name=read_liberty
log=build/sta/read_liberty.log

# check inputs
[ -f "$IMTAU_LIB" ] || fail "no Liberty at $IMTAU_LIB"
run_sta read_liberty "$log" '^read_liberty done: [0-9]+ cells$'
