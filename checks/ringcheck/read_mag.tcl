# Reads one Magic .mag file as it is written, line by line, and returns a dict:
#   scale  quanta a unit, where a quantum is 0.5 nm (20 for a lambda of 0.01 um with no
#          magscale line, 10 at `magscale 1 2`): whole numbers, so that edges compare exactly
#   rects  layer -> list of {x1 y1 x2 y2} in quanta (checkpaint rects left out)
#   uses   list of dicts: cell, inst, path (as written, may be ""), transform {a b c d e f}
#          and box {x1 y1 x2 y2}, both in this file's units
# Anything it cannot read stops it with an error naming the file and line: a missing or
# unreadable file, no `magic` header, another kit, a line of no known form, a non-Manhattan
# shape (`tri`), an arrayed use, a use without its transform or box.
proc ringcheck::read_mag {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "$path: missing or unreadable"
    }
    set f [open $path r]
    set lines [split [read $f] \n]
    close $f
    if {[string trim [lindex $lines 0]] ne "magic"} {
        error "$path:1: no `magic` header"
    }
    set num {-?[0-9]+}
    set scale 20
    set rects [dict create]
    set uses {}
    set section ""
    set use {}
    set n 1
    foreach line [lrange $lines 1 end] {
        incr n
        set t [string trim $line]
        if {$t eq ""} continue
        if {$section eq "end"} { error "$path:$n: text after << end >>" }
        if {[regexp {^<< (\S+) >>$} $t -> name]} {
            if {[llength $use]} { lappend uses [ringcheck::use_done $path $n $use]; set use {} }
            set section $name
            continue
        }
        if {[regexp "^use (\\S+) +(\\S+)( +(\\S+))?\$" $t -> cell inst - upath]} {
            if {[llength $use]} { lappend uses [ringcheck::use_done $path $n $use] }
            set use [dict create cell $cell inst $inst path $upath]
            set section ""
            continue
        }
        if {[llength $use]} {
            if {[regexp "^timestamp $num\$" $t]} continue
            if {[regexp "^transform( $num){6}\$" $t]} { dict set use transform [lrange $t 1 end]; continue }
            if {[regexp "^box( $num){4}\$" $t]} { dict set use box [lrange $t 1 end]; continue }
            if {[regexp {^array } $t]} { error "$path:$n: arrayed use [dict get $use inst] is not judged" }
            error "$path:$n: cannot read '$t' in use [dict get $use inst]"
        }
        if {$section eq ""} {
            if {[regexp {^tech (\S+)$} $t -> tech]} {
                if {$tech ne "sky130A"} { error "$path:$n: tech $tech, not sky130A" }
                continue
            }
            if {[regexp "^magscale ($num) ($num)\$" $t -> a b] && $a > 0 && $b > 0} {
                if {(20 * $a) % $b} { error "$path:$n: magscale $a $b is finer than 0.5 nm" }
                set scale [expr {20 * $a / $b}]
                continue
            }
            if {[regexp "^timestamp $num\$" $t]} continue
            error "$path:$n: cannot read '$t'"
        }
        switch -- $section {
            labels {
                if {[regexp {^(rlabel|flabel|port) } $t]} continue
            }
            properties {
                if {[regexp {^string } $t]} continue
            }
            default {
                if {[regexp "^rect ($num) ($num) ($num) ($num)\$" $t -> x1 y1 x2 y2]} {
                    if {$x2 <= $x1 || $y2 <= $y1} { error "$path:$n: empty rect '$t'" }
                    if {$section ne "checkpaint"} {
                        dict lappend rects $section [list [expr {$x1*$scale}] [expr {$y1*$scale}] \
                            [expr {$x2*$scale}] [expr {$y2*$scale}]]
                    }
                    continue
                }
                if {[regexp {^tri } $t]} { error "$path:$n: a non-Manhattan shape on $section is not judged" }
            }
        }
        error "$path:$n: cannot read '$t' in << $section >>"
    }
    if {$section ne "end"} { error "$path: no << end >> line: the file is cut short" }
    return [dict create scale $scale rects $rects uses $uses]
}
