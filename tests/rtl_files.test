# ---------------------------------------------------------------------------
# rtl_files.test    calibration logic file lists
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root tcl]
package require decflash

# A scratch root with its own rtl/rules.mk and files.
proc scratch_root {name rules files} {
    set folder [file join [temporaryDirectory] rtl_files $name]
    file delete -force $folder
    file mkdir [file join $folder rtl]
    set channel [open [file join $folder rtl rules.mk] w]
    puts -nonewline $channel $rules
    close $channel
    foreach file $files {
        close [open [file join $folder $file] w]
    }
    return $folder
}

test rtl_files-1.1 {the project's lists as the rules give them} -body {
    set files [decflash::rtl_files $root]
    list [dict get $files sources] [lindex [dict get $files models] 0] \
        [file pathtype [lindex [dict get $files models] end]]
} -result {rtl/decflash_cal.sv rtl/kit_cells_sim.sv absolute}

test rtl_files-1.2 {make variables are expanded} -body {
    set folder [scratch_root expand "TOP := rtl\nRTL_SOURCES := \$(TOP)/a.sv\nRTL_SIM_MODELS := rtl/b.v rtl/c.v\n" \
        {rtl/a.sv rtl/b.v rtl/c.v}]
    concat {*}[dict values [decflash::rtl_files $folder]]
} -result {rtl/a.sv rtl/b.v rtl/c.v}

test rtl_files-2.1 {an empty list fails} -body {
    decflash::rtl_files [scratch_root empty "RTL_SOURCES := rtl/a.sv\n" {rtl/a.sv}]
} -returnCodes error -result {rtl/rules.mk lists no models}

test rtl_files-2.2 {a listed file that is missing fails} -body {
    decflash::rtl_files [scratch_root missing "RTL_SOURCES := rtl/a.sv\nRTL_SIM_MODELS := rtl/b.v\n" {rtl/a.sv}]
} -returnCodes error -match glob -result {*rtl/b.v: no such file}

test rtl_files-2.3 {no rules file fails} -body {
    decflash::rtl_files [file join [temporaryDirectory] rtl_files nowhere]
} -returnCodes error -match glob -result {*rules.mk: no such file}

cleanupTests
