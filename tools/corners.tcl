namespace eval corners {
    # The five signed-off corners repeat the locked limits, and the crossings repeat
    # extra/wakquad-crossings.toml
    variable table {
        tt             {mos tt res typ cap typ hbt typ vdd 1.8  temp 27}
        ss_cold        {mos ss res wcs cap wcs hbt wcs vdd 1.71 temp -40}
        ss_hot         {mos ss res wcs cap wcs hbt wcs vdd 1.71 temp 85}
        ff_cold        {mos ff res bcs cap bcs hbt bcs vdd 1.89 temp -40}
        ff_hot         {mos ff res bcs cap bcs hbt bcs vdd 1.89 temp 85}
        x_slow_hv      {mos ss res wcs cap wcs hbt wcs vdd 1.89 temp -40}
        x_fast_lv      {mos ff res bcs cap bcs hbt bcs vdd 1.71 temp 85}
        x_rc_hi        {mos ff res wcs cap wcs hbt bcs vdd 1.89 temp 85}
        x_rc_hi_cold   {mos ff res wcs cap wcs hbt bcs vdd 1.71 temp -40}
        x_rc_lo        {mos ss res bcs cap bcs hbt wcs vdd 1.71 temp -40}
        x_rc_lo_hot    {mos ss res bcs cap bcs hbt wcs vdd 1.71 temp 85}
        x_rc_lo_hot_hv {mos ss res bcs cap bcs hbt wcs vdd 1.89 temp 85}
    }
}

proc corners::names {} {
    variable table
    dict keys $table
}

proc corners::get {name} {
    variable table
    if {![dict exists $table $name]} {
        error "unknown corner '$name' (known: [join [dict keys $table] {, }])"
    }
    dict get $table $name
}

# The kit's folder under PDK_ROOT
proc corners::kit {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set, so the IHP SG13G2 kit cannot be found"
    }
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2]
    if {![file isdirectory [file join $kit libs.tech ngspice models]]} {
        error "the IHP SG13G2 kit is not at $kit (no libs.tech/ngspice/models there)"
    }
    return $kit
}

# Kit model lines for one corner, as signoff loads them
proc corners::header {name} {
    set corner [get $name]
    set models [file join [kit] libs.tech ngspice models]
    set lines {}
    foreach {file section} [list \
            MOSlv mos_[dict get $corner mos] MOShv mos_[dict get $corner mos] \
            RES res_[dict get $corner res] CAP cap_[dict get $corner cap] \
            HBT hbt_[dict get $corner hbt]] {
        lappend lines ".lib $models/corner$file.lib $section"
    }
    lappend lines ".temp [dict get $corner temp]" ".param vdd=[dict get $corner vdd]"
    join $lines \n
}
