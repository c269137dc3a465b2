#!/usr/bin/env bash
# time_stages.sh OUT.md: `make test` from an empty build/ on this clone, with
# make -j$NPROC (pin it to the cores CI has: taskset -c 0,1
# tests/time_stages.sh reports/ci_timing.md) and every ngspice process run
# through tests/ngspice_shim.  Writes OUT.md: the wall time, each stage's
# recipe time (tests/stages.txt, from tests/timed_sh's log) and where the
# ngspice time goes: per kind of run, and per logic cell and corner in the
# benches and the characterization.
set -eo pipefail
out=$(realpath -m "$1")
cd "$(dirname "$0")/.."
n=${NPROC:-$(nproc)}
shim=$(mktemp -d)
ln -s "$PWD/tests/ngspice_shim" "$shim/ngspice"
rm -rf build
mkdir -p build
prof=$PWD/build/ngspice.profile
t0=$(date +%s)
env PATH="$shim:$PATH" NGSPICE_PROFILE="$prof" make test NPROC="$n" > build/test.out 2>&1 || true
wall=$(( $(date +%s) - t0 ))
rm -rf "$shim"
summary=$(grep -E "^[0-9]+ passed, [0-9]+ failed$" build/test.out || echo "no closing line")
times=build/test/times

# stage, recipe lines, core-min (recipe wall), CPU-min
stages=$(awk '{print $1}' "$times" | tests/stage_of.sh | paste -d' ' - "$times" |
    awk '{w[$1] += $4; c[$1] += $5; k[$1]++} END {for (s in w) printf "%s %d %.2f %.2f\n", s, k[s], w[s] / 60, c[s] / 60}' | sort -k3 -rn)

# kind of an ngspice run from its deck's path
kind_awk='function kind(p) {
    sub(".*/build/", "", p)
    if (p ~ /^sim\/.*\.op\.sp$/) return "bench: leakage (op)"
    if (p ~ /^sim\/.*\.ramp_[A-Z]+\.sp$/) return "bench: switch-point ramp"
    if (p ~ /^sim\/lasso__[a-z0-9_]+\.(dls|cmos)_[a-z]+\.sp$/) return "bench: vectors (transient)"
    if (p ~ /^char\//) return "characterization"
    if (p ~ /skew/) return "skew sweep"
    n = split(p, a, "/")
    return (a[1] == "test" ? a[2] : a[1])
}'
kinds=$(awk "$kind_awk"' {k = kind($1); np[k]++; w[k] += $2; c[k] += $3; ld[k] += $4; an[k] += $5; tp[k] += $7}
    END {for (k in np) printf "%s|%d|%.1f|%.1f|%.1f|%.1f|%d\n", k, np[k], w[k], ld[k], an[k], w[k] - ld[k] - an[k], tp[k]}' "$prof" |
    sort -t'|' -k3 -rn)
# per logic cell and corner: benches and characterization
percell=$(awk "$kind_awk"' {
        k = kind($1); p = $1; sub(".*/", "", p)
        if (k ~ /^bench/) {split(p, a, "."); cell = a[1]; split(a[2], b, "_"); corner = b[2]; s = "b"}
        else if (k == "characterization") {cell = p; sub(/\.sp$/, "", cell); m = split($1, d, "/"); corner = substr(d[m - 1], 1, 2); s = "c"}
        else next
        if (cell !~ /_[0-9]+$/ || cell ~ /^lasso__(fill|tap|decap|tie|diode)_/) next
        key = cell " " corner; cells[key] = 1
        np[key, s]++; w[key, s] += $2; ld[key, s] += $4; tp[key, s] += $7
    }
    END {for (key in cells) printf "%s|%d|%.1f|%.1f|%d|%d|%.1f|%.1f|%d\n", key, np[key, "b"], w[key, "b"], ld[key, "b"], tp[key, "b"],
        np[key, "c"], w[key, "c"], ld[key, "c"], tp[key, "c"]}' "$prof" | sort)

{
    echo "# CI timing"
    echo
    echo "Measured by \`tests/time_stages.sh\` on $(date -u +%Y-%m-%d): \`make test\` from an empty build/ with"
    echo "$n make jobs on $(nproc) cores ($(grep -m1 'model name' /proc/cpuinfo | sed 's/.*: //')): $((wall / 60)) min $((wall % 60)) s,"
    echo "closing line \"$summary\"."
    echo
    echo "## Stages"
    echo
    echo "Recipe time by stage (tests/stages.txt): core-minutes are the recipes' wall time, one core each."
    echo
    echo "| stage | recipe lines | core-min | CPU-min |"
    echo "| --- | --- | --- | --- |"
    awk '{printf "| %s | %d | %.1f | %.1f |\n", $1, $2, $3, $4; w += $3; c += $4; k += $2} END {printf "| all | %d | %.1f | %.1f |\n", k, w, c}' <<< "$stages"
    echo
    echo "## ngspice"
    echo
    echo "Every ngspice process of the run, by kind (seconds; netlist load, analyses and elapsed as its \`rusage\`"
    echo "tells them; the rest is the control language around the analyses: alters, measures, echoes)."
    echo
    echo "| kind | processes | wall s | netlist load s | analyses s | rest s | transient points |"
    echo "| --- | --- | --- | --- | --- | --- | --- |"
    awk -F'|' '{printf "| %s | %d | %.0f | %.0f | %.0f | %.0f | %d |\n", $1, $2, $3, $4, $5, $6, $7; for (i = 2; i <= 7; i++) t[i] += $i}
        END {printf "| all | %d | %.0f | %.0f | %.0f | %.0f | %d |\n", t[2], t[3], t[4], t[5], t[6], t[7]}' <<< "$kinds"
    echo
    echo "Benches (tclsh sim/bench.tcl, build/test/res/*.sim) and characterization (tclsh sim/char.tcl,"
    echo "build/char/*.dat): recipe time against their ngspice processes' (the rest is our Tcl around them)."
    echo
    echo "| stage | recipe s | ngspice s | Tcl around s |"
    echo "| --- | --- | --- | --- |"
    for s in bench char; do
        re=$([ $s = bench ] && echo '/res/lasso__[a-z0-9_]+\.(dls|cmos)_[a-z]+\.sim$' || echo '^build/char/')
        kr=$([ $s = bench ] && echo '^bench' || echo '^characterization$')
        r=$(awk -v re="$re" '$1 ~ re {w += $2} END {printf "%.0f", w}' "$times")
        g=$(awk -F'|' -v re="$kr" '$1 ~ re {w += $3} END {printf "%.0f", w}' <<< "$kinds")
        echo "| $s | $r | $g | $((r - g)) |"
    done
    echo
    echo "Per logic cell and corner: the benches' processes (vectors, one ramp per input, leakage) and the"
    echo "characterization's (one per cell and corner; its table points are alters in one deck)."
    echo
    echo "| cell | corner | bench processes | bench s | of it netlist load s | bench transient points | char processes | char s | of it netlist load s | char transient points |"
    echo "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |"
    awk -F'|' '{split($1, a, " "); printf "| %s | %s | %d | %.1f | %.1f | %d | %d | %.1f | %.1f | %d |\n", a[1], a[2], $2, $3, $4, $5, $6, $7, $8, $9}' <<< "$percell"
} > "$out"
cat "$out"
