# Flattens a cell from its .mag file, leaving out every use of a sky130_fd_sc_hd cell. Returns
# a dict:
#   rects  layer -> list of {x1 y1 x2 y2} in quanta of 0.5 nm (see read_mag), in the top
#          cell's coordinates
#   sc     list of {cell inst box}: each sky130_fd_sc_hd use at any depth, with its bounding
#          box in the top cell's quanta (the box that Magic writes for the use)
# Every used cell's .mag must be found and read (a sky130_fd_sc_hd cell's is found, not read).
proc ringcheck::flatten {path} {
    set out [dict create rects [dict create] sc {}]
    ringcheck::flatten_into out [file normalize $path] {1 0 0 0 1 0} 0 ""
    return $out
}
