# ---------------------------------------------------------------------------
# netlist.tcl    parallel fingers of an extracted netlist merged
# ---------------------------------------------------------------------------

namespace eval ::decflash {
    namespace export merge_parallel latch_wiring
}

# Magic writes every finger of a device as its own instance, and every dummy
# too, which doubles the MOSFETs that ngspice evaluates. Fingers with the
# same model, length, gate, bulk and pair of diffusions become one instance
# with their widths, areas and perimeters summed and nf counting them. A
# device whose terminals are all one net carries no current and is left out.
# Capacitors and every other line pass unchanged; a line that is not a
# comment, a capacitor, an instance or a subcircuit card is an error.
proc ::decflash::merge_parallel {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[string match {+*} $line]} {
            if {[llength $lines] == 0} {
                return -code error "continuation line first"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    set output {}
    set merged [dict create]
    set dropped 0
    foreach line $lines {
        set trimmed [string trim $line]
        if {$trimmed eq "" || [string match {\**} $trimmed] || [string match -nocase {.subckt *} $trimmed]
                || [string match -nocase {.ends*} $trimmed] || [string match -nocase {c*} $trimmed]} {
            lappend output [list text $line]
            continue
        }
        if {![string match -nocase {x*} $trimmed]} {
            return -code error "unexpected line '$trimmed'"
        }

        # name, nets, model, then key=value pairs
        set words [regexp -all -inline {\S+} $trimmed]
        set name [lindex $words 0]
        set nets {}
        set parameters [dict create]
        foreach word [lrange $words 1 end] {
            if {[regexp {^([^=]+)=(.+)$} $word -> key value]} {
                if {![string is double -strict $value] && ![regexp {^[-+0-9.eE]+[kmunpf]$} $value]} {
                    return -code error "$name: $key '$value' is not a number"
                }
                dict set parameters [string tolower $key] [SpiceNumber $value]
            } elseif {[dict size $parameters]} {
                return -code error "$name: '$word' after its parameters"
            } else {
                lappend nets $word
            }
        }
        set model [lindex $nets end]
        set nets [lrange $nets 0 end-1]
        if {[llength $nets] < 2} {
            return -code error "$name: no model or too few nets"
        }
        if {[llength [lsort -unique $nets]] == 1} {
            incr dropped
            continue
        }
        if {![regexp {fet} $model]} {
            lappend output [list text $line]
            continue
        }
        if {[llength $nets] != 4} {
            return -code error "$name: a MOSFET needs four nets, not [llength $nets]"
        }
        foreach key {w l} {
            if {![dict exists $parameters $key]} {
                return -code error "$name: no $key"
            }
        }
        foreach key {ad as pd ps} {
            if {![dict exists $parameters $key]} {
                dict set parameters $key 0.0
            }
        }
        if {![dict exists $parameters nf]} {
            dict set parameters nf 1
        }

        lassign $nets drain gate source bulk
        set key [list $model [dict get $parameters l] $gate $bulk [lsort [list $drain $source]]]
        if {![dict exists $merged $key]} {
            dict set merged $key [dict create name $name drain $drain gate $gate source $source \
                bulk $bulk model $model l [dict get $parameters l] w 0.0 nf 0 \
                ad 0.0 as 0.0 pd 0.0 ps 0.0]
            lappend output [list device $key]
        }

        # a finger drawn the other way round brings its areas swapped
        set device [dict get $merged $key]
        if {$drain eq [dict get $device drain]} {
            set pairs {ad ad as as pd pd ps ps}
        } else {
            set pairs {ad as as ad pd ps ps pd}
        }
        foreach {from to} $pairs {
            dict set device $to [expr {[dict get $device $to] + [dict get $parameters $from]}]
        }
        dict set device w [expr {[dict get $device w] + [dict get $parameters w]}]
        dict set device nf [expr {[dict get $device nf] + [dict get $parameters nf]}]
        dict set merged $key $device
    }

    set result {}
    foreach item $output {
        lassign $item kind value
        if {$kind eq "text"} {
            lappend result $value
            continue
        }
        set device [dict get $merged $value]
        dict with device {
            lappend result [format "%s %s %s %s %s %s ad=%.6g pd=%.6g as=%.6g ps=%.6g w=%.6g l=%s nf=%d" \
                $name $drain $gate $source $bulk $model $ad $pd $as $ps $w $l $nf]
        }
    }
    list [join $result \n] $dropped
}

# The link beside preamp 0 is not drawn. Its dummy latches take the wiring of
# the drawn slice's tap latches: every MOSFET with a terminal on a net named
# prefix*, and every capacitor that touches one. Nets of the latch are
# renamed to inner, ports follow the dict ports (slice net to new net), and a
# capacitor's end on any other slice net goes to ground, and its name takes
# the latch's tag, since one between two latches is kept by both. A MOSFET that
# reaches a net outside the latch and its ports is an error.
proc ::decflash::latch_wiring {text prefix inner ports ground} {
    set devices {}
    set capacitors {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set name [lindex $words 0]
        if {[string match -nocase {x*} $name]} {
            if {[llength $words] < 6 || ![regexp {fet} [lindex $words 5]]} continue
            set nets [lrange $words 1 4]
            if {[lsearch -glob $nets $prefix*] < 0} continue
            set renamed {}
            foreach net $nets {
                if {[string match $prefix* $net]} {
                    lappend renamed $inner[string range $net [string length $prefix] end]
                } elseif {[dict exists $ports $net]} {
                    lappend renamed [dict get $ports $net]
                } else {
                    return -code error "$name: net $net is neither in the latch nor a port"
                }
            }
            lappend devices [join [list $name {*}$renamed {*}[lrange $words 5 end]]]
        } elseif {[string match -nocase {c*} $name]} {
            if {[llength $words] != 4} {
                return -code error "capacitor line '$line' is not 'name net net value'"
            }
            lassign $words name first second value
            if {![string match $prefix* $first] && ![string match $prefix* $second]} continue
            set ends {}
            foreach net [list $first $second] {
                if {[string match $prefix* $net]} {
                    lappend ends $inner[string range $net [string length $prefix] end]
                } elseif {[dict exists $ports $net]} {
                    lappend ends [dict get $ports $net]
                } else {
                    lappend ends $ground
                }
            }
            if {[lindex $ends 0] ne [lindex $ends 1]} {
                lappend capacitors [join [list ${name}_[string trimright $inner _] {*}$ends $value]]
            }
        }
    }
    if {[llength $devices] == 0} {
        return -code error "no MOSFET on a net named $prefix*"
    }
    join [concat $devices $capacitors] \n
}

# SPICE scale suffixes, as Magic writes them (1.28806k).
proc ::decflash::SpiceNumber {value} {
    if {[string is double -strict $value]} {
        return $value
    }
    set scale [dict create k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15]
    set suffix [string index $value end]
    expr {[string range $value 0 end-1] * [dict get $scale $suffix]}
}
