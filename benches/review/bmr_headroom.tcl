# The headroom table of bmr from the run logs of benches/review/headroom.sp
namespace eval headroom {
    variable groups {m1 m2 m1c m2c m3 m4 m6 m3c m4c m6c}
    variable least_mv 30
    variable diode_mv 1
    variable default_folder build/signoff/crossings.sim.headroom/spec/headroom
    # Tcl's `string is double` takes nan, inf and blanks; a figure must be a plain number.
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# Figures of one log: a dict of each group and nc_minus_vg to its value in mV
proc headroom::read_log {path} {
    variable groups
    variable number
    if {![file isfile $path]} { error "$path: no log" }
    set f [open $path r]
    set lines [split [read $f] \n]
    close $f
    set figures [dict create]
    set n 0
    foreach line $lines {
        incr n
        # ngspice may print its error behind other output on the same line.
        if {[regexp -nocase {(^|[^a-z])error:} $line]} { error "$path:$n: ngspice error: $line" }
        if {![regexp {^\s*(headroom_|nc_minus_vg)} $line]} continue
        set figure {^\s*(headroom_(\w+)_mv|nc_minus_vg_mv) = (\S+)\s*$}
        if {![regexp $figure $line -> name group value]} {
            error "$path:$n: cannot parse \"$line\""
        }
        if {$name eq "nc_minus_vg_mv"} {
            set group nc_minus_vg
        } elseif {$group ni $groups} {
            error "$path:$n: $name names no group of bmr"
        }
        if {![regexp $number $value]} { error "$path:$n: $name is \"$value\", not a number" }
        if {[dict exists $figures $group]} { error "$path:$n: $name printed twice" }
        dict set figures $group [expr {double($value)}]
    }
    foreach group [list {*}$groups nc_minus_vg] {
        if {![dict exists $figures $group]} {
            set name [expr {$group eq "nc_minus_vg" ? "nc_minus_vg_mv" : "headroom_${group}_mv"}]
            error "$path: no $name"
        }
    }
    return $figures
}

# Corners ordered as the specification lists them: process, then resistors, then temperature
proc headroom::corner_key {name} {
    if {![regexp {^(tt|ss|ff|sf|fs)(?:_(rh|rl))?_(m?)([0-9]+)$} $name -> process res minus temp]} {
        return [list 9 0 0 $name]
    }
    set t [expr {$minus eq "m" ? -$temp : $temp}]
    list [lsearch {tt ss ff sf fs} $process] [lsearch {"" rh rl} $res] $t $name
}

proc headroom::compare_corners {a b} {
    foreach x [corner_key $a] y [corner_key $b] {
        if {[string is integer -strict $x] && [string is integer -strict $y]} {
            if {$x != $y} { return [expr {$x < $y ? -1 : 1}] }
        } elseif {$x ne $y} {
            return [string compare $x $y]
        }
    }
    return 0
}

# Every corner folder of a run: a dict of corner to its figures
proc headroom::read_runs {folder} {
    if {![file isdirectory $folder]} { error "$folder: no such folder" }
    set corners [glob -nocomplain -types d -tails -directory $folder *]
    if {[llength $corners] == 0} { error "$folder: no corner folder" }
    set runs [dict create]
    foreach corner [lsort -command headroom::compare_corners $corners] {
        dict set runs $corner [read_log [file join $folder $corner run.log]]
    }
    return $runs
}

# The least margin of all: {group corner value}; the first in table order on a tie
proc headroom::worst {runs} {
    variable groups
    set worst {}
    dict for {corner figures} $runs {
        foreach group $groups {
            set v [dict get $figures $group]
            if {$worst eq "" || $v < [lindex $worst 2]} { set worst [list $group $corner $v] }
        }
    }
    return $worst
}

# Margins under the limit: a list of {group corner value}
proc headroom::misses {runs} {
    variable groups
    variable least_mv
    set out {}
    dict for {corner figures} $runs {
        foreach group $groups {
            set v [dict get $figures $group]
            if {$v < $least_mv} { lappend out [list $group $corner $v] }
        }
    }
    return $out
}

# Corners where V(nc) lies within diode_mv of V(vg): RBN carries no current (design review R20)
proc headroom::diode_corners {runs} {
    variable diode_mv
    set out {}
    dict for {corner figures} $runs {
        if {abs([dict get $figures nc_minus_vg]) < $diode_mv} { lappend out $corner }
    }
    return $out
}

proc headroom::table {runs} {
    variable groups
    variable least_mv
    variable diode_mv
    set head "| Corner |"
    set rule "|---|"
    foreach group $groups {
        append head " [string toupper $group] |"
        append rule "---|"
    }
    set lines [list "$head V(nc) - V(vg) |" "$rule---|"]
    dict for {corner figures} $runs {
        set row "| $corner |"
        foreach group $groups {
            set v [dict get $figures $group]
            append row [format " %.2f%s |" $v [expr {$v < $least_mv ? " miss" : ""}]]
        }
        set d [dict get $figures nc_minus_vg]
        append row [format " %.2f%s |" $d [expr {abs($d) < $diode_mv ? " R20" : ""}]]
        lappend lines $row
    }
    join $lines \n
}

# The report and its exit code: 0 when every margin holds and no corner is flagged, else 1
proc headroom::report {runs} {
    variable least_mv
    variable diode_mv
    set text "Saturation margin at 1.6 V, trimmed at 1.8 V, in mV, at [dict size $runs] corners\n\n"
    append text [table $runs] \n\n
    lassign [worst $runs] group corner v
    append text [format "Least margin: %s at %s, %.2f mV (at least %g mV wanted).\n" \
        [string toupper $group] $corner $v $least_mv]
    set misses [misses $runs]
    set flagged [diode_corners $runs]
    if {[llength $misses] == 0} {
        append text "Every margin holds.\n"
    } else {
        set list [lmap m $misses {
            lassign $m group corner v
            format "%s at %s (%.2f mV)" [string toupper $group] $corner $v
        }]
        append text "Misses under $least_mv mV: [join $list {, }].\n"
    }
    if {[llength $flagged] == 0} {
        append text "V(nc) and V(vg) lie at least $diode_mv mV apart at every corner.\n"
    } else {
        append text "V(nc) within $diode_mv mV of V(vg), M1C a diode (design review R20):\
            [join $flagged {, }].\n"
    }
    list $text [expr {[llength $misses] || [llength $flagged] ? 1 : 0}]
}

# Exit 0 when all holds, 1 on a miss or a flag, 2 when the logs cannot be read
proc headroom::main {argv} {
    variable default_folder
    if {[llength $argv] > 1} {
        puts stderr "usage: tclsh benches/review/bmr_headroom.tcl \[FOLDER\]"
        exit 2
    }
    set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    set folder [expr {[llength $argv] ? [lindex $argv 0] : [file join $root $default_folder]}]
    if {[catch {read_runs $folder} runs]} {
        puts stderr "bmr_headroom: $runs"
        exit 2
    }
    lassign [report $runs] text status
    puts -nonewline $text
    exit $status
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    headroom::main $argv
}
