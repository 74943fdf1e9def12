# ---------------------------------------------------------------------------
# table.tcl    ngspice wrdata table reader
# ---------------------------------------------------------------------------

namespace eval ::decflash {
    namespace export read_table column_name table_times
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    variable row_pattern "^\\s*(?:$number\\s+)*$number\\s*\$"
    variable number_pattern "^$number\$"
}

# Header names are matched in lower case, and v(node) is taken as node, so
# either spelling of a node in the wrdata command finds the same column.
proc ::decflash::column_name {name} {
    set name [string tolower $name]
    if {[regexp {^v\(([^,()]+)\)$} $name -> node]} {
        return $node
    }
    return $name
}

# ---------------------------------------------------------------------------
# Reader
# ---------------------------------------------------------------------------

# The whole text of a file; a path that is not a file fails with
# "PATH: no such WHAT".
proc ::decflash::read_text {path {what file}} {
    if {![file isfile $path]} {
        return -code error -errorcode {DECFLASH FILE} "$path: no such $what"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc ::decflash::read_table {path {required {}}} {
    variable row_pattern
    variable number_pattern

    set text [::decflash::read_text $path]

    set names {}
    set rows {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        if {[string trim $line] eq ""} {
            continue
        }

        # header
        if {[llength $names] == 0} {
            foreach field [regexp -all -inline {\S+} $line] {
                lappend names [column_name $field]
            }
            if {[lindex $names 0] ne "time"} {
                return -code error -errorcode {DECFLASH TABLE HEADER} \
                    "$path:$line_number: header does not start with time"
            }
            set width [llength $names]
            continue
        }

        # data row, checked whole, so it is a plain list of numbers
        if {![regexp $row_pattern $line]} {
            foreach field [regexp -all -inline {\S+} $line] {
                if {![regexp $number_pattern $field]} {
                    return -code error -errorcode {DECFLASH TABLE NUMBER} \
                        "$path:$line_number: field '$field' is not a number"
                }
            }
        }
        if {[llength $line] != $width} {
            return -code error -errorcode {DECFLASH TABLE ROW} \
                "$path:$line_number: [llength $line] fields, header has $width"
        }
        lappend rows $line
    }

    if {[llength $names] == 0} {
        return -code error -errorcode {DECFLASH TABLE HEADER} "$path: no header line"
    }
    if {[llength $rows] == 0} {
        return -code error -errorcode {DECFLASH TABLE ROW} "$path: no data rows"
    }

    # columns
    if {[llength $required] == 0} {
        set required $names
    }
    set table [dict create]
    foreach name $required {
        set key [column_name $name]
        set index [lsearch -exact $names $key]
        if {$index < 0} {
            return -code error -errorcode {DECFLASH TABLE COLUMN} \
                "$path: no column $key"
        }
        if {![dict exists $table $key]} {
            dict set table $key [lmap row $rows {lindex $row $index}]
        }
    }
    return $table
}

# The time column of a table that must hold every named column, checked to
# increase from row to row.
proc ::decflash::table_times {table names} {
    foreach name [list time {*}$names] {
        if {![dict exists $table $name]} {
            return -code error "no column $name"
        }
    }
    set times [dict get $table time]
    set previous {}
    foreach time $times {
        if {$previous ne "" && $time <= $previous} {
            return -code error "time does not increase at $time"
        }
        set previous $time
    }
    return $times
}
