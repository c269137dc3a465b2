#!/usr/bin/env bash
# stage_times.sh TIMES [WALL_S]: the recipe time of a run (tests/timed_sh's
# lines) summed by stage (tests/stages.txt): the total and the five longest
# stages, in core-minutes (each recipe's wall time: one core each).
# stage_times.sh --table TIMES: a line per stage, longest first:
# STAGE RECIPE_LINES CORE_MIN CPU_MIN (tests/timing_report.sh).
here=$(dirname "$0")
if [ "$1" = --table ]; then
    awk '{print $1}' "$2" | "$here/stage_of.sh" | paste -d' ' - "$2" |
        awk '{w[$1] += $4; c[$1] += $5; k[$1]++} END {for (s in w) printf "%s %d %.2f %.2f\n", s, k[s], w[s] / 60, c[s] / 60}' |
        sort -k3 -rn
    exit
fi
times=$1 wall=${2:-}
[ -s "$times" ] || { echo "stage times: no recipe times in $times"; exit 0; }
"$0" --table "$times" | awk -v wall="$wall" '
    {w += $3; c += $4; n += $2; if (NR <= 5) top = top sprintf("%s %s %.1f", NR > 1 ? "," : "", $1, $3)}
    END {
        printf "stage times: %.1f core-min in %d recipe lines (CPU %.1f min)%s\n", w, n, c, \
            wall == "" ? "" : sprintf(", %.1f min wall", wall / 60)
        print "stage times, the five longest:" top " core-min"
    }'
