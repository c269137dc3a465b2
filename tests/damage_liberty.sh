#!/usr/bin/env bash
# damage_liberty.sh KIND LIB DIR [DATA [CORNER]]
# Plants KIND (tests/damage_liberty.tcl) in a copy of LIB under DIR/KIND and
# runs the check meant to catch it on the copy; prints one RESULT line that
# PASSes only when that check FAILs.  LIB is the DLS library at tt_025C, for
# delay_halved_b and the leakage kinds (when_swapped, leak_over, leak_under
# and their _last twins) the CMOS one; for leak_over_dls and leak_under_dls
# the DLS library at CORNER.  DATA: for the delay kinds the cell's arc_resim
# measurement at tt (build/test/arc/CELL.tt_025C.resim), for the leakage
# kinds the planted cell's bench at the library's corner (lasso__nand2_1's
# at tt, lasso__dls_nand2_1's).  The leak_ kinds plant the value 1.02 times
# the tolerance past the bench's, and in a second copy 0.98 times, which
# the check must pass: the line PASSes only when both hold.
kind=$1 lib=$2 dir=$3/$1 data=$4 corner=${5:-tt_025C}
here=$(cd "$(dirname "$0")/.." && pwd)
die() { echo "damage_liberty: $kind: $*" >&2; exit 1; }
rm -rf "$dir" && mkdir -p "$dir"
copy=$dir/$(basename "$lib")
factor=1.02
planted=$(tclsh "$here/tests/damage_liberty.tcl" "$kind" "$lib" "$copy" "$data" $factor) || die "could not plant"
planted=$(sed -n 's/^PLANTED //p' <<< "$planted")
[ -n "$planted" ] || die "nothing planted"
cell=${planted%% *}
leakage() {  # LIB: the leakage check on the cell in LIB
    tclsh "$here/tests/leakage_when.tcl" "$1" "$cell" "$corner" "$data" 2>&1 || die "leakage_when stopped on $1"
}
inside=ok
case $kind in
    delay_halved|delay_halved_b)
                  check=arc_resim_tt_025C
                  out=$(tclsh "$here/tests/arc_resim.tcl" judge "$copy" "$cell" tt_025C "$data" 2>&1) || die "arc_resim stopped: $out" ;;
    stale)        check=liberty_current; cell=$(basename "$lib" .lib)
                  out=$("$here/tests/liberty_current.sh" "$copy" "$lib" 2>&1) || die "liberty_current stopped: $out" ;;
    arc_removed)  check=sta_read; cell=$(basename "$lib" .lib)
                  out=$(tclsh "$here/tests/sta_read.tcl" "$copy" dls_chain "$dir" 2>&1) || die "sta_read stopped: $out" ;;
    when_swapped) check=leakage_when_tt_025C; out=$(leakage "$copy") || exit 1 ;;
    leak_over*|leak_under*)
                  check=leakage_when_$corner; out=$(leakage "$copy") || exit 1
                  mkdir -p "$dir/inside"
                  tclsh "$here/tests/damage_liberty.tcl" "$kind" "$lib" "$dir/inside/$(basename "$lib")" "$data" 0.98 > "$dir/inside/plant.log" \
                      || die "could not plant the copy inside (see $dir/inside/plant.log)"
                  leakage "$dir/inside/$(basename "$lib")" > "$dir/inside/check.log" || exit 1
                  grep -q "^RESULT PASS $cell $check " "$dir/inside/check.log" || inside="the copy 0.98 times the tolerance off did not pass" ;;
    *) die "unknown damage (allowed: delay_halved delay_halved_b stale arc_removed when_swapped leak_over leak_under leak_over_last leak_under_last leak_over_dls leak_under_dls)" ;;
esac
printf '%s\n' "$out" > "$dir/check.log"
said=$(sed -n "s/^RESULT [A-Z]* $cell $check //p" <<< "$out" | head -1)
if grep -q "^RESULT FAIL $cell $check " <<< "$out" && [ "$inside" = ok ]; then st=PASS; else st=FAIL; fi
note=""
[[ $kind == leak_* ]] && note="; 0.98 times the tolerance off: ${inside/#ok/passes}"
echo "RESULT $st ${planted%% *} damage_liberty_$kind planted ${planted#* }; $check says: ${said:-no result}$note"
