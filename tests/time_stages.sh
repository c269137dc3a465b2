#!/usr/bin/env bash
# time_stages.sh OUT.md [BEFORE.md]: `make test` from an empty build/ on this
# clone, with make -j$NPROC (pin it to the cores CI has: taskset -c 0,1
# tests/time_stages.sh reports/ci_timing.md) and every ngspice process run
# through tests/ngspice_shim; then tests/timing_report.sh writes OUT.md from
# the run (against BEFORE.md, an earlier OUT.md, when given).
set -eo pipefail
out=$(realpath -m "$1")
before=${2:+$(realpath "$2")}
cd "$(dirname "$0")/.."
n=${NPROC:-$(nproc)}
shim=$(mktemp -d)
ln -s "$PWD/tests/ngspice_shim" "$shim/ngspice"
rm -rf build
mkdir -p build
prof=$PWD/build/ngspice.profile
t0=$(date +%s)
env PATH="$shim:$PATH" NGSPICE_PROFILE="$prof" make test NPROC="$n" > build/test.out 2>&1 || true
echo "$(( $(date +%s) - t0 )) $n $(nproc)" > build/time_stages.wall
rm -rf "$shim"
tests/timing_report.sh "$out" $before
