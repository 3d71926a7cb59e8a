# The macro's analog core and its wire loads, shared by the macro top and the column bench

proc core_blocks {size} {
    set text "* SWITCH ARRAY\n"
    append text "xarray\n[wrap [concat VDD VSS [names ROW $size] [names COLSEL $size] [names CLAMPSEL $size] \
        [names PIX [expr {$size * $size}]] [names COL $size] BUS VCLAMP switch_array]]\n"
    append text "* BIAS\nxdac VREF [names STEPSEL 8] VSTEP VCLAMP DETCOM VDD VSS bias_dac\n"
    append text "xmirror IREF IBIAS IDIV VSS bias_mirror\n"
    append text "* The sink runs continuously and is steered to BUS only in a reference read.\n"
    append text "xsink IDIV BUS VCLAMP SINKBUS SINKCLAMP VDD VSS reference_sink\n\n"
    append text "* INTEGRATOR AND COMPARATOR\n"
    append text "xintegrator BUS VSTEP OUT RST TRIM3 TRIM2 TRIM1 TRIM0 IBIAS VDD VSS integrator_bus\n"
    append text "xcomparator OUT VTH CLK_CMP DECISION VDD VSS comparator\n\n"
    return $text
}

proc core_wire_loads {size} {
    set text "* WIRE LOADS\n"
    append text "* Estimated: select lines from the driver row to each column, about 200 um of met1 at 0.1 fF/um.\n"
    foreach net [concat [names COLSEL $size] [names CLAMPSEL $size] [names STEPSEL 8]] {
        append text "cw_$net $net VSS 20f\n"
    }
    append text "* Sink steering lines, beside the integrator.\n"
    foreach net {SINKBUS SINKCLAMP} {
        append text "cw_$net $net VSS 10f\n"
    }
    append text [core_short_nets]
    return $text
}

proc core_short_nets {} {
    set text "* Short nets between the integrator, the comparator and their drivers.\n"
    foreach {net value} {TRIM0 10f TRIM1 10f TRIM2 10f TRIM3 10f RST 10f VSTEP 30f OUT 10f CLK_CMP 10f} {
        append text "cw_$net $net VSS $value\n"
    }
    return $text
}
