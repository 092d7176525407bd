namespace eval corners {
    # The signed-off corners of the locked limits, then the crossings of the configuration
    # that adds them, so that block benches run at the corners that signoff runs
    variable sources {signoff/wakquad.limits.toml extra/wakquad-crossings.toml}
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable table {}
}

# Every [[corner]] table of a configuration, in the terms of the kit's corner sections
proc corners::parse {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set found {}
    foreach block [lrange [split [string map [list "\n\[\[corner\]\]" \x01] \n$text] \x01] 1 end] {
        set corner [dict create process tt res typ cap typ hbt typ]
        foreach line [split $block \n] {
            if {[string match {\[*} [string trim $line]]} {
                break
            }
            if {[regexp {^\s*(\w+)\s*=\s*"?([^"#]*?)"?\s*(#.*)?$} $line -> key value]} {
                dict set corner $key $value
            }
        }
        foreach key {name vdd temp} {
            if {![dict exists $corner $key]} {
                error "$path: a \[\[corner\]\] table has no $key"
            }
        }
        dict set found [dict get $corner name] [list mos [dict get $corner process] \
                res [dict get $corner res] cap [dict get $corner cap] hbt [dict get $corner hbt] \
                vdd [dict get $corner vdd] temp [dict get $corner temp]]
    }
    if {![dict size $found]} {
        error "$path holds no \[\[corner\]\] table"
    }
    return $found
}

proc corners::load {} {
    variable sources
    variable root
    variable table
    if {![dict size $table]} {
        foreach path $sources {
            set table [dict merge $table [parse [file join $root $path]]]
        }
    }
    return $table
}

proc corners::names {} {
    dict keys [load]
}

proc corners::get {name} {
    set table [load]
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
