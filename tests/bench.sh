#!/usr/bin/env bash
# bench.sh: seconds to generate and check one cell (DRC both decks, LVS,
# invariants), then to generate and run every check of the whole set, each
# from a clean build folder, on all of the machine's cores.
set -e
cd "$(dirname "$0")/.."
n=$(nproc)
one=lasso__dls_inv_2
now() { date +%s.%N; }
t0=$(now)
make -s clean
make -s -j"$n" -k CELLS="$one" cell-results > /dev/null 2>&1 || true
t1=$(now)
make -s clean
make -s -j"$n" -k results > /dev/null 2>&1 || true
t2=$(now)
awk -v a="$t0" -v b="$t1" -v c="$t2" -v n="$n" -v one="$one" -v k="$(tclsh gen/list.tcl cells | wc -l)" 'BEGIN {
    printf "bench: %s generated and checked in %.1f s (%d cores)\n", one, b - a, n
    printf "bench: all %d cells generated and every check run in %.1f s (%d cores)\n", k, c - b, n }'
