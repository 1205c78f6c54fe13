# `package require bricks` loads the primitive library (lib/ on auto_path or TCLLIBPATH).
package ifneeded bricks 0.1 [list source [file join $dir bricks.tcl]]
