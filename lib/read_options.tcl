# Reads a primitive's options (-name value ...) before anything is drawn: they must come in
# pairs, each be one of `known`, and include every one of `required`; `defaults` (a dict) fills
# in the rest. Each refusal names the primitive (`what`) and the option. Returns the dict.
proc bricks::read_options {what known defaults required options} {
    if {[llength $options] % 2 != 0} {
        error "bricks: $what parameters must come in pairs, got '$options'"
    }
    set p $defaults
    foreach {k v} $options {
        if {[lsearch -exact $known $k] < 0} {
            error "bricks: unknown $what parameter '$k' (known: $known)"
        }
        dict set p $k $v
    }
    foreach k $required {
        if {![dict exists $p $k]} { error "bricks: $what needs $k" }
    }
    return $p
}
