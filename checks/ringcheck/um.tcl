# A box in quanta of 0.5 nm, written in microns: "(x1 y1 x2 y2) um".
proc ringcheck::um {box} {
    return "([join [lmap v $box {format %.3f [expr {$v * 0.0005}]}] { }]) um"
}
