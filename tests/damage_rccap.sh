#!/usr/bin/env bash
# damage_rccap.sh KIND CELLDIR EXTDIR KITDIR DIR: capacitance faults in the
# extracted netlists, each of which a check must catch; prints RESULT lines.
#   raw       lasso__dls_buf_2 extracted with extresist's own capacitors
#             (EXTRESIST_CAPS=raw: coupling counted twice): ext_caps must
#             fail naming its nets, and a Liberty characterized from that
#             netlist must fail arc_resim, whose netlist is built apart
#   killed    sky130_fd_sc_hd__clkbuf_4's inner net a_27_47# with its
#             capacitance dropped, as a killed node loses it: ext_caps must fail
#   over_past, under_past      lasso__inv_1's Y scaled to 1.0101 and 0.9899
#                              times the C-only netlist's total: just past
#                              ext_caps's 1%, ext_caps must fail naming Y
#   over_inside, under_inside  1.0099 and 0.9901 times: ext_caps must pass
# Env: MAGIC (the magic command with the kit's rcfile).
kind=$1 cells=$2 ext=$3 kit=$4 dir=$5/$1
here=$(cd "$(dirname "$0")/.." && pwd)
rm -rf "$dir" && mkdir -p "$dir/c"
caps() {  # NAME CELL RC C WANT: ext_caps's verdict on a planted copy (WANT :RULE or =PASS)
    tclsh "$here/tests/ext_caps.tcl" "$2" "$3" "$4" > "$dir/$1.log" 2>&1
    "$here/tests/lef_verdict.sh" "rccap_$1" "ext_caps$5" "$dir/plant.log" "$dir/$1.log"
}
plant() {  # CELL FROM NET FACTOR [C_ONLY]
    tclsh "$here/tests/plant_caps.tcl" "$2/$1.spice" "$dir/$1.spice" "$3" "$4" $5 > "$dir/plant.log"
}
case $kind in
    raw)
        cell=lasso__dls_buf_2
        env EXTRESIST_CAPS=raw CELLDIR="$cells" CELL=$cell OUTDIR="$dir" $MAGIC "$here/sim/extract.tcl" \
            < /dev/null > "$dir/extract.log" 2>&1
        head -1 "$dir/$cell.spice" | grep -q 'raw, double-counted' \
            && echo "PLANTED $cell extracted with extresist's own capacitors" > "$dir/plant.log"
        caps raw $cell "$dir/$cell.spice" "$dir/c/$cell.spice" ":A "
        env EXTDIR="$dir" tclsh "$here/sim/char.tcl" dls tt_025C "$dir/$cell.dat" $cell > "$dir/char.log" 2>&1
        lib=$dir/$(tclsh "$here/gen/liberty.tcl" name dls tt_025C).lib
        tclsh "$here/gen/liberty.tcl" write dls tt_025C "$cells" "$lib" "$dir/$cell.dat" >> "$dir/char.log" 2>&1
        { env EXTDIR="$dir" tclsh "$here/tests/arc_resim.tcl" measure "$lib" $cell tt_025C "$dir/$cell.resim" "$dir/arc" &&
          tclsh "$here/tests/arc_resim.tcl" judge "$lib" $cell tt_025C "$dir/$cell.resim"; } > "$dir/arc.log" 2>&1
        "$here/tests/lef_verdict.sh" rccap_raw_arc arc_resim_tt_025C "$dir/plant.log" "$dir/arc.log" ;;
    killed)
        plant sky130_fd_sc_hd__clkbuf_4 "$kit" 'a_27_47#' 0
        caps killed sky130_fd_sc_hd__clkbuf_4 "$dir/sky130_fd_sc_hd__clkbuf_4.spice" "$kit/c/sky130_fd_sc_hd__clkbuf_4.spice" ":a_27_47# " ;;
    over_past|over_inside|under_past|under_inside)
        declare -A factor=([over_past]=1.0101 [over_inside]=1.0099 [under_past]=0.9899 [under_inside]=0.9901)
        plant lasso__inv_1 "$ext" Y "${factor[$kind]}" "$ext/c/lasso__inv_1.spice"
        caps "$kind" lasso__inv_1 "$dir/lasso__inv_1.spice" "$ext/c/lasso__inv_1.spice" \
            "$([[ $kind == *_past ]] && echo ":Y " || echo "=PASS")" ;;
    *) echo "RESULT FAIL - damage_rccap_$kind unknown damage" ;;
esac
