#!/usr/bin/env bash
# stage_of.sh < PATHS: "STAGE PATH" for each make target path read, its stage
# the first of tests/stages.txt whose expression matches ("other": none).
awk 'NR == FNR {
         if ($0 !~ /^#/ && NF == 2) {n++; stage[n] = $1; re[n] = $2}
         next
     }
     NF {
         s = "other"
         for (i = 1; i <= n; i++) if ($1 ~ re[i]) {s = stage[i]; break}
         print s, $1
     }' "$(dirname "$0")/stages.txt" -
