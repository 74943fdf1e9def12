# ---------------------------------------------------------------------------
# pkgIndex.tcl    decflash measurement package index
# ---------------------------------------------------------------------------

package ifneeded decflash 1.0 [list apply {{dir} {
    source [file join $dir table.tcl]
    source [file join $dir measure.tcl]
    source [file join $dir search.tcl]
    source [file join $dir netlist.tcl]
    source [file join $dir runtime.tcl]
    source [file join $dir deck.tcl]
    source [file join $dir rtl.tcl]
    source [file join $dir model.tcl]
    source [file join $dir agreement.tcl]
    source [file join $dir dynamic.tcl]
    package provide decflash 1.0
}} $dir]
