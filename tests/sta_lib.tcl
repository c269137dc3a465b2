# Helpers shared by the OpenSTA checks (tests/block_sta.tcl, tests/flow_spec.tcl).

# a report's text, for reading figures out of it
proc report_text {args} {
    sta::redirect_string_begin
    try {
        {*}$args
    } finally {
        set text [sta::redirect_string_end]
    }
    return $text
}

# a quantity's unit as the reports give it: ms, ns, fF
proc unit_of {quantity} {
    return [regsub {^1} [sta::unit_scale_suffix $quantity] {}]
}
