# SPICE reader and flattener for the layout scripts

# subcircuits of several files: name -> {ports {...} elements {{name nodes model params} ...}}
proc read_subckts {files} {
    set subckts [dict create]
    foreach path $files {
        set handle [open $path]
        set text [read $handle]
        close $handle

        # join continuation lines
        set lines {}
        foreach line [split $text "\n"] {
            if {[regexp {^\+(.*)$} $line -> rest] && [llength $lines] > 0} {
                lset lines end "[lindex $lines end] $rest"
            } else {
                lappend lines $line
            }
        }

        set current ""
        foreach line $lines {
            regsub {\$.*$} $line "" line
            set line [string tolower [string trim $line]]
            if {$line eq "" || [string index $line 0] eq "*"} continue
            set words [regexp -all -inline {\S+} $line]
            set first [lindex $words 0]
            if {$first eq ".subckt"} {
                set current [lindex $words 1]
                set ports {}
                foreach word [lrange $words 2 end] {
                    if {[string first = $word] < 0} {lappend ports $word}
                }
                dict set subckts $current [dict create ports $ports elements {}]
            } elseif {$first eq ".ends"} {
                set current ""
            } elseif {$current ne "" && [string index $first 0] eq "x"} {
                set nodes {}
                set params [dict create]
                foreach word [lrange $words 1 end] {
                    if {[regexp {^([a-z_]\w*)=(.+)$} $word -> key value]} {
                        dict set params $key $value
                    } else {
                        lappend nodes $word
                    }
                }
                set model [lindex $nodes end]
                set nodes [lrange $nodes 0 end-1]
                set elements [dict get $subckts $current elements]
                lappend elements [list $first $nodes $model $params]
                dict set subckts $current elements $elements
            } elseif {$current ne "" && [string index $first 0] ne "."} {
                # ideal elements (estimated wire loads) are not drawn
                puts "note: $current: [lindex $words 0] is not drawn"
            }
        }
    }
    return $subckts
}

# SPICE number with an optional scale suffix, in SI units
proc spice_value {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp {^([-+0-9.eE]+)([a-z]*)$} $text -> number suffix]} {
        error "cannot read the value $text"
    }
    foreach {name scale} $scales {
        if {[string match ${name}* $suffix]} {return [expr {$number * $scale}]}
    }
    return [expr {double($number)}]
}

# flat list of kit devices: {path model nets params}, paths as xota/xpa/xmp
proc flatten {subckts top {prefix ""} {netmap {}}} {
    set devices {}
    set kit {sg13_lv_nmos sg13_lv_pmos rppd cap_cmim}
    foreach element [dict get $subckts $top elements] {
        lassign $element name nodes model params
        set nets {}
        foreach node $nodes {
            if {[dict exists $netmap $node]} {
                lappend nets [dict get $netmap $node]
            } else {
                lappend nets $prefix$node
            }
        }
        if {$model in $kit} {
            lappend devices [list $prefix$name $model $nets $params]
        } elseif {[dict exists $subckts $model]} {
            set ports [dict get $subckts $model ports]
            if {[llength $ports] != [llength $nets]} {
                error "$prefix$name has [llength $nets] nodes, $model has [llength $ports] ports"
            }
            set inner [dict create]
            foreach port $ports net $nets {dict set inner $port $net}
            lappend devices {*}[flatten $subckts $model $prefix$name/ $inner]
        } else {
            error "$prefix$name: $model is neither a kit device nor a subcircuit"
        }
    }
    return $devices
}
