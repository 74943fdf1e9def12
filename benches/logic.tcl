# ---------------------------------------------------------------------------
# logic.tcl    calibration logic testbench around the model
# ---------------------------------------------------------------------------

set bench_folder [file normalize [file dirname [info script]]]
set root [file dirname $bench_folder]
lappend auto_path [file join $root tcl]
package require decflash
source [file join $root tests logic judge.tcl]

# ---------------------------------------------------------------------------
# Bench constants
# ---------------------------------------------------------------------------

set testbench  [file join $root tests logic decflash_logic_tb.sv]
set known_file [file join $root tests logic known_misses.txt]
set old_patch  [file join $root tests logic old_schedule.patch]
set model      [file join $root model decflash_model.sv]

# fixed-seed converters of the distance figures, nine channels each
set converters 20

proc fail {message} {
    puts stderr "logic: $message"
    exit 1
}

# ---------------------------------------------------------------------------
# RTL file lists
# ---------------------------------------------------------------------------

# ---------------------------------------------------------------------------
# Testbench runs
# ---------------------------------------------------------------------------

proc run_testbench {folder files arguments} {
    global root
    file mkdir $folder
    set build [file join $folder decflash_logic_tb.vvp]
    set compile_log [file join $folder iverilog.log]
    if {[catch {exec sh -c {cd "$1" && shift && exec iverilog "$@"} sh $root \
            -g2012 -Wall -Wno-timescale -o $build {*}$files > $compile_log 2>@1}]} {
        error "iverilog failed: [string range [decflash::read_text $compile_log] 0 2000]"
    }
    set log [file join $folder decflash_logic_tb.log]
    if {[catch {exec vvp -n $build {*}$arguments > $log 2>@1} message]} {
        error "vvp failed ($message), see $log"
    }
    logic_judge::parse_log [decflash::read_text $log]
}

# The testbench's RTL with a patch applied, in a copy under folder.
proc patched_sources {folder sources patch} {
    global root
    file delete -force $folder
    foreach path $sources {
        file mkdir [file join $folder [file dirname $path]]
        file copy [file join $root $path] [file join $folder $path]
    }
    if {[catch {exec patch -p1 --forward --batch -d $folder < $patch} message]} {
        error "patch did not apply: $message"
    }
    lmap path $sources {file join $folder $path}
}

# The 90th percentile and worst of every channel's distance, and the 90th
# percentile of each converter's worst channel, printed with one line of
# nine signed values for each converter.
proc distance_figures {label log} {
    set values {}
    set rows [dict create]
    set converter_worst [dict create]
    set beyond 0
    foreach item [dict get $log distances] {
        lassign $item name channel codes is_beyond
        if {$is_beyond} {
            incr beyond
            continue
        }
        lappend values $codes
        dict lappend rows $name [format %+.2f $codes]
        if {![dict exists $converter_worst $name]
                || abs($codes) > [dict get $converter_worst $name]} {
            dict set converter_worst $name [expr {abs($codes)}]
        }
    }
    if {[llength $values] == 0} {
        error "$label: no distances"
    }
    dict for {name row} $rows {
        puts [format "logic: %-8s %-10s %s" $label $name [join $row " "]]
    }
    if {$beyond} {
        puts "logic: $label: $beyond channels with the null beyond the probe left out"
    }
    list [logic_judge::percentile $values 0.9] [logic_judge::percentile $values 1.0] \
        [logic_judge::percentile [dict values $converter_worst] 0.9] [llength $values]
}

# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------

if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
    fail "SIGNOFF_DIR is not set"
}
set folder $env(SIGNOFF_DIR)
if {![file isdirectory $folder]} {
    fail "$folder: no such folder"
}
foreach path [list $testbench $known_file $old_patch $model] {
    if {![file isfile $path]} {
        fail "$path: no such file"
    }
}
if {[catch {logic_judge::parse_known [decflash::read_text $known_file]} known]} {
    fail $known
}
if {[catch {decflash::rtl_files $root} lists]} {
    fail $lists
}
set sources [dict get $lists sources]
set models [dict get $lists models]

set before [decflash::cpu_seconds [pid] children]

# shipped schedule: every case
if {[catch {run_testbench [file join $folder shipped] \
        [concat $sources $models [list $model $testbench]] \
        [list +converters=$converters]} shipped]} {
    fail "shipped logic: $shipped"
}

# The old schedule is a comparison, not a check: its misses are printed
# and counted nowhere.
if {[catch {
    set old_sources [patched_sources [file join $folder old_schedule] $sources $old_patch]
    run_testbench [file join $folder old_schedule] \
        [concat $old_sources $models [list $model $testbench]] \
        [list +converters=$converters +distance_only]
} old]} {
    fail "old schedule: $old"
}
set cpu [expr {[decflash::cpu_seconds [pid] children] - $before}]

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

lassign [logic_judge::judge $shipped $known] failures notes
foreach note $notes {
    puts "logic: $note"
}
dict for {name verdict} [dict get $old cases] {
    if {$verdict eq "miss"} {
        puts "logic: old schedule, $name: [join [dict get $old messages $name] {; }]"
    }
}

if {[catch {distance_figures shipped $shipped} shipped_distance]} {
    fail $shipped_distance
}
if {[catch {distance_figures old $old} old_distance]} {
    fail $old_distance
}

puts "failures = $failures"
puts "cases = [dict size [dict get $shipped cases]]"
puts "listed_misses = [dict size $known]"
lassign $shipped_distance p90 worst converter_p90 count
puts [format "distance_p90_codes = %.3f" $p90]
puts [format "distance_converter_p90_codes = %.3f" $converter_p90]
puts [format "distance_worst_codes = %.3f" $worst]
# The groups finish in turn, {0 3 6} first, while the others hold, so a
# group that finishes early sees its neighbours move after it.
if {[catch {logic_judge::group_distances [dict get $shipped distances] \
        $decflash::cal_groups} groups]} {
    fail "shipped distances by group: $groups"
}
set order 0
foreach group $decflash::cal_groups figures $groups {
    incr order
    lassign $figures p90 worst count
    puts [format "distance_group%d_p90_codes = %.3f" $order $p90]
    puts [format "distance_group%d_worst_codes = %.3f" $order $worst]
    puts [format "logic: group %d, channels %s, finishes %s: %d distances" \
        $order [join $group ,] [lindex {first second third} [expr {$order - 1}]] $count]
}
lassign $old_distance p90 worst converter_p90
puts [format "old_distance_p90_codes = %.3f" $p90]
puts [format "old_distance_converter_p90_codes = %.3f" $converter_p90]
puts [format "old_distance_worst_codes = %.3f" $worst]
puts [format "logic: distances of %d channels, %d converters; Icarus %.0f s of CPU" \
    $count $converters $cpu]
exit 0
