#!/usr/bin/env bash
# liberty_current.sh COMMITTED.lib REGENERATED.lib
# One RESULT line: the committed library must equal the regenerated one; only
# lines carrying a date (a Liberty `date` attribute) may differ.
exec "$(dirname "$0")/text_current.sh" "$(basename "$2" .lib)" liberty_current "$1" "$2" "make liberty-update" \
    '^[[:space:]]*date[[:space:]]*:'
