# ---------------------------------------------------------------------------
# rtl.tcl    calibration logic file lists from the make rules
# ---------------------------------------------------------------------------

namespace eval ::decflash {
    namespace export rtl_files
}

# RTL_SOURCES (synthesised) and RTL_SIM_MODELS (simulation only) as make
# expands them from root/rtl/rules.mk, relative to root where the rules
# give them so. The models come first when compiling, because their first
# file selects the kit's views.
proc ::decflash::rtl_files {root} {
    set rules [file join $root rtl rules.mk]
    if {![file isfile $rules]} {
        return -code error "$rules: no such file"
    }
    set makefile "include rtl/rules.mk\nprint-rtl:\n\t@echo \$(RTL_SOURCES)\n\t@echo \$(RTL_SIM_MODELS)\n"
    if {[catch {exec sh -c {cd "$1" && make -s --no-print-directory -f - print-rtl} sh $root \
            << $makefile} text]} {
        return -code error "make could not list the RTL: $text"
    }
    set lines [split $text \n]
    if {[llength $lines] != 2} {
        return -code error "make listed [llength $lines] lines of RTL, not 2"
    }
    set result {}
    foreach name {sources models} line $lines {
        if {[llength $line] == 0} {
            return -code error "rtl/rules.mk lists no $name"
        }
        set paths {}
        foreach path $line {
            if {![file isfile [file join $root $path]]} {
                return -code error "$path: no such file"
            }
            lappend paths $path
        }
        dict set result $name $paths
    }
    return $result
}
