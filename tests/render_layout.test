# tools/render_layout.py on small GDS files written here by KLayout's module
set render_dir [file join $scratch render]
set render_tool [file join $root tools render_layout.py]

proc render_python {} {
    if {![info exists ::env(PYTHON_EXE)]} { error "PYTHON_EXE is not set: no Python with KLayout" }
    return $::env(PYTHON_EXE)
}

# GDS files: one cell of metal1 10 x 1 um with li under it, two top cells, and a cell of a
# layer that is not drawn (81/4, areaid.standardc)
set render_make {
import sys
import klayout.db as db
out = sys.argv[1]
def cell(layout, name, layer, w, h):
    c = layout.create_cell(name)
    c.shapes(layout.layer(*layer)).insert(db.DBox(0, 0, w, h))
    return c
one = db.Layout(); c = cell(one, "strip", (68, 20), 10, 1)
c.shapes(one.layer(67, 20)).insert(db.DBox(1, 0.2, 9, 0.8)); one.write(out + "/strip.gds")
two = db.Layout(); cell(two, "left", (68, 20), 10, 1); cell(two, "right", (69, 20), 10, 1)
two.write(out + "/two.gds")
none = db.Layout(); cell(none, "marker", (81, 4), 10, 1); none.write(out + "/marker.gds")
}
file mkdir $render_dir
bricks::write_text [file join $render_dir garbled.gds] "not a stream file\n"
if {[catch {exec [render_python] -c $render_make $render_dir 2>@1} err]} {
    set render_failed $err
}

# Runs the tool; returns {exit-code png-exists width height} (0 0 where no PNG)
proc render {gds png args} {
    if {[info exists ::render_failed]} { error "the test GDS files were not written: $::render_failed" }
    set path [file join $::render_dir $png]
    file delete -force $path
    set rc [catch {exec [render_python] $::render_tool [file join $::render_dir $gds] $path {*}$args 2>@1} msg]
    set ::render_message $msg
    if {![file exists $path]} { return [list $rc 0 0 0] }
    set f [open $path rb]; set head [read $f 24]; close $f
    if {[string range $head 1 3] ne "PNG"} { return [list $rc 1 0 0] }
    binary scan [string range $head 16 23] II w h
    list $rc 1 $w $h
}

test render-strip {a 10 x 1 um strip at 1000 pixels: a PNG of 1000 x 100} -body {
    render strip.gds strip.png --width 1000
} -result {0 1 1000 100}

test render-default-width {without --width the PNG is 1200 pixels wide} -body {
    lrange [render strip.gds default.png] 0 2
} -result {0 1 1200}

test render-width-least {--width 100, the least, draws} -body {
    render strip.gds w100.png --width 100
} -result {0 1 100 10}

test render-width-under {--width 99 fails and writes nothing} -body {
    list {*}[lrange [render strip.gds w99.png --width 99] 0 1] [string match *99* $render_message]
} -result {1 0 1}

test render-width-most {--width 8000, the most, draws} -body {
    render strip.gds w8000.png --width 8000
} -result {0 1 8000 800}

test render-width-over {--width 8001 fails and writes nothing} -body {
    lrange [render strip.gds w8001.png --width 8001] 0 1
} -result {1 0}

test render-width-garbled {--width 12x fails and writes nothing} -body {
    lrange [render strip.gds w12x.png --width 12x] 0 1
} -result {1 0}

test render-width-no-value {--width without its value fails and writes nothing} -body {
    lrange [render strip.gds wnone.png --width] 0 1
} -result {1 0}

test render-layers-named {the tool names the layers it found} -body {
    render strip.gds named.png
    regexp -inline {\(strip, .*\)} $render_message
} -result {{(strip, 1200 x 120 px; li, met1)}}

test render-two-tops {two top cells without --cell fail, naming both} -body {
    list {*}[lrange [render two.gds two.png] 0 1] [string match *left* $render_message] \
        [string match *right* $render_message]
} -result {1 0 1 1}

test render-two-tops-cell {two top cells with --cell right draw that one} -body {
    render two.gds right.png --cell right --width 500
    regexp -inline {right, 500 x 50 px; met2} $render_message
} -result {{right, 500 x 50 px; met2}}

test render-cell-unknown {--cell of a cell the GDS lacks fails} -body {
    list {*}[lrange [render two.gds nokit.png --cell nokit_cell] 0 1] [string match *nokit_cell* $render_message]
} -result {1 0 1}

test render-no-layer-drawn {a cell of no layer drawn fails and writes nothing} -body {
    lrange [render marker.gds marker.png] 0 1
} -result {1 0}

test render-missing-gds {a GDS that does not exist fails} -body {
    lrange [render no_such.gds missing.png] 0 1
} -result {1 0}

test render-garbled-gds {a file that is no GDS fails} -body {
    lrange [render garbled.gds garbled.png] 0 1
} -result {1 0}
