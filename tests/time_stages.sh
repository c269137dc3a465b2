#!/usr/bin/env bash
# time_stages.sh OUT.md: wall time of each stage of `make test` on this clone,
# from an empty build/, one stage after another, each with make -j$NPROC (run
# it pinned to the cores CI has: taskset -c 0,1 tests/time_stages.sh ...).
# A stage is the make goals it needs beyond the stages before it; the last
# line times the whole `make test` again from an empty build/.
set -eo pipefail
out=$1
cd "$(dirname "$0")/.."
n=${NPROC:-$(nproc)}
results=$(make -s --no-print-directory print-RESULTS)
pick() { tr ' ' '\n' <<< "$results" | grep -E "$1" | tr '\n' ' '; }
declare -A goals=(
    [cells]="lib"
    [layout]="$(pick '\.(selfcheck|inv|xor)$|/damage_(li_spacing|poly_spacing|contact_removed|n2_cut|gate_y_to_a|x_cut|pin_off_track|nwell_moved|kit_copy)$|/badinput$')"
    [abutment]="$(pick '/abut_|/damage_(npc_edge_[a-z]*|tap_rule)$')"
    [extraction]="$(pick '\.ext_caps$|/damage_rccap_')"
    [generator]="$(pick '/call_|/balance_call$|/damage_(call_judge|gen_[a-z_]*)$')"
    [benches]="$(pick '\.sim$|/simdamage_|\.skew_[a-z]+$|/damage_skew_|\.fbsweep$|/damage_fbsweep_')"
    [lef]="$(pick 'lef')"
    [liberty]="$(pick 'liberty|arc_resim|sta_read|leakage_when')"
    [verilog]="$(pick 'verilog')"
    [blocks]="$(pick 'block')"
    [clkcmp]="$(pick 'clkcmp')"
    [datasheets]="$(pick 'datasheet')"
    [figures]="$(pick '/figures_current$|/damage_(figures|brief)_')"
)
order="cells layout abutment extraction generator benches lef liberty verilog blocks clkcmp datasheets figures"
rm -rf build
rows=()
t_all=0
for s in $order; do
    t0=$(date +%s)
    echo "stage $s ..." >&2
    make -s --no-print-directory -k -j"$n" ${goals[$s]} > /dev/null 2>&1 || echo "stage $s: some goal failed (see make test)" >&2
    dt=$(( $(date +%s) - t0 ))
    t_all=$((t_all + dt))
    rows+=("| $s | $(wc -w <<< "${goals[$s]}") | $((dt / 60)) min $((dt % 60)) s |")
done
rm -rf build
t0=$(date +%s)
make test > build.test.log 2>&1 || true
dt=$(( $(date +%s) - t0 ))
summary=$(grep -E "^[0-9]+ passed, [0-9]+ failed$" build.test.log || echo "no closing line")
rm -f build.test.log
{
    echo "# CI timing"
    echo
    echo "Measured by \`tests/time_stages.sh\` on $(date -u +%Y-%m-%d), $n make jobs on $(nproc) cores"
    echo "($(grep -m1 'model name' /proc/cpuinfo | sed 's/.*: //')).  Each stage runs from where the one"
    echo "before left off; goals are result files of \`make test\` (cells: \`make lib\`)."
    echo
    echo "| stage | goals | wall time |"
    echo "| --- | --- | --- |"
    printf '%s\n' "${rows[@]}"
    echo "| sum of stages | | $((t_all / 60)) min $((t_all % 60)) s |"
    echo
    echo "The whole \`make test\` from an empty build/: $((dt / 60)) min $((dt % 60)) s, closing line \"$summary\"."
} > "$out"
cat "$out"
