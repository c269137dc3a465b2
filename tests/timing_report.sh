#!/usr/bin/env bash
# timing_report.sh OUT.md [BEFORE.md]: the report of the last
# tests/time_stages.sh run on this clone (build/time_stages.wall,
# build/test.out, build/test/times, build/ngspice.profile): the wall time,
# each stage's recipe time (tests/stages.txt, from tests/timed_sh's log) and
# where the ngspice time goes: per kind of run, and per logic cell and
# corner in the benches and the characterization.  With BEFORE.md (an
# earlier report) the stages and the logic cells' bench and
# characterization time beside it.
set -eo pipefail
out=$(realpath -m "$1")
before=${2:+$(realpath "$2")}
cd "$(dirname "$0")/.."
read -r wall n cores < build/time_stages.wall
prof=build/ngspice.profile
summary=$(grep -E "^[0-9]+ passed, [0-9]+ failed$" build/test.out || echo "no closing line")
times=build/test/times

# stage, recipe lines, core-min (recipe wall), CPU-min
stages=$(tests/stage_times.sh --table "$times")

# kind of an ngspice run from its deck's path
kind_awk='function kind(p) {
    sub(".*/build/", "", p)
    if (p ~ /^sim\/.*\.op\.sp$/) return "bench: leakage (op)"
    if (p ~ /^sim\/.*\.ramp_[A-Z]+\.sp$/) return "bench: switch-point ramp"
    if (p ~ /^sim\/lasso__[a-z0-9_]+\.(dls|cmos)_[a-z]+\.sp$/) return "bench: vectors (transient)"
    if (p ~ /^char\/ref\//) return "char_accuracy reference"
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
    echo "Measured by \`tests/time_stages.sh\` on $(date -u +%Y-%m-%d) at commit $(git rev-parse --short HEAD): \`make test\` from an empty build/ with"
    echo "$n make jobs on $cores cores ($(grep -m1 'model name' /proc/cpuinfo | sed 's/.*: //')): $((wall / 60)) min $((wall % 60)) s,"
    echo "closing line \"$summary\"."
    echo
    echo "## Stages"
    echo
    echo "Recipe time by stage (tests/stages.txt): core-minutes are the recipes' wall time, one core each."
    echo
    if [ -z "$before" ]; then
        echo "| stage | recipe lines | core-min | CPU-min |"
        echo "| --- | --- | --- | --- |"
        awk '{printf "| %s | %d | %.1f | %.1f |\n", $1, $2, $3, $4; w += $3; c += $4; k += $2} END {printf "| all | %d | %.1f | %.1f |\n", k, w, c}' <<< "$stages"
    else
        echo "Beside each, the core-minutes of $(basename "$before"), the run before (commit $(sed -n 's/.* at commit \([0-9a-f]*\):.*/\1/p' "$before"), $(sed -n 's/.*): \([0-9]* min [0-9]* s\),$/\1/p' "$before") on its cores)."
        echo
        echo "| stage | recipe lines | core-min | CPU-min | before core-min |"
        echo "| --- | --- | --- | --- | --- |"
        awk -F'|' '/^## Stages/ {f = 1} /^## ngspice/ {f = 0} f && NF >= 6 && $2 ~ /^ [a-z]+ $/ {gsub(/ /, "", $2); print "B", $2, $4 + 0}' "$before" |
            cat - <(sed 's/^/A /' <<< "$stages") |
            awk '$1 == "B" {b[$2] = $3; next}
                 {printf "| %s | %d | %.1f | %.1f | %s |\n", $2, $3, $4, $5, ($2 in b) ? sprintf("%.1f", b[$2]) : "-"; w += $4; c += $5; k += $3; bw += b[$2]}
                 END {printf "| all | %d | %.1f | %.1f | %.1f |\n", k, w, c, bw}'
    fi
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
        re=$([ $s = bench ] && echo '/res/lasso__[a-z0-9_]+\.(dls|cmos)_[a-z]+\.sim$' || echo '^build/char/(dls|cmos)/')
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
    if [ -n "$before" ]; then
        echo
        echo "Benches plus characterization per logic cell and corner (seconds), against $(basename "$before")."
        echo
        echo "| cell | corner | before s | now s | now / before |"
        echo "| --- | --- | --- | --- | --- |"
        awk -F'|' '$2 ~ /^ lasso__/ && NF == 12 {gsub(/ /, "", $2); gsub(/ /, "", $3); print "B", $2, $3, $5 + $9}' "$before" |
            cat - <(awk -F'|' '{split($1, a, " "); print "A", a[1], a[2], $3 + $7}' <<< "$percell") |
            awk '$1 == "B" {b[$2 " " $3] = $4; next}
                 ($2 " " $3) in b {k = $2 " " $3; printf "| %s | %s | %.1f | %.1f | %.2f |\n", $2, $3, b[k], $4, $4 / b[k]; tb += b[k]; ta += $4}
                 END {printf "| all | | %.1f | %.1f | %.2f |\n", tb, ta, ta / tb}'
    fi
} > "$out"
cat "$out"
