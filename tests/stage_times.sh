#!/usr/bin/env bash
# stage_times.sh TIMES [WALL_S]: the recipe time of a run (tests/timed_sh's
# lines) summed by stage (tests/stages.txt): the total and the five longest
# stages, in core-minutes (each recipe's wall time: one core each).
times=$1 wall=${2:-}
[ -s "$times" ] || { echo "stage times: no recipe times in $times"; exit 0; }
awk '{print $1}' "$times" | "$(dirname "$0")/stage_of.sh" | paste -d' ' - "$times" |
awk -v wall="$wall" '{
        st = $1; w[st] += $4; c[st] += $5; tw += $4; tc += $5; n++
    }
    END {
        printf "stage times: %.1f core-min in %d recipe lines (CPU %.1f min)%s\n", tw / 60, n, tc / 60, \
            wall == "" ? "" : sprintf(", %.1f min wall", wall / 60)
        m = 0
        for (s in w) order[++m] = s
        for (i = 1; i <= m; i++) for (j = i + 1; j <= m; j++) if (w[order[j]] > w[order[i]]) {t = order[i]; order[i] = order[j]; order[j] = t}
        line = "stage times, the five longest:"
        for (i = 1; i <= m && i <= 5; i++) line = line sprintf(" %s %.1f%s", order[i], w[order[i]] / 60, i < 5 && i < m ? "," : "")
        print line " core-min"
    }'
