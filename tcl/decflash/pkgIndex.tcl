# ---------------------------------------------------------------------------
# pkgIndex.tcl    decflash measurement package index
# ---------------------------------------------------------------------------

package ifneeded decflash 1.0 [list apply {{dir} {
    source [file join $dir table.tcl]
    source [file join $dir measure.tcl]
    source [file join $dir search.tcl]
    source [file join $dir netlist.tcl]
    package provide decflash 1.0
}} $dir]
