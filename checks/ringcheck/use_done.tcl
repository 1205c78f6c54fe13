# Closes a use block of a .mag file being read (see read_mag): it must hold its transform and
# its box. Returns the use's dict; PATH and N name the file and line for the error.
proc ringcheck::use_done {path n use} {
    foreach key {transform box} {
        if {![dict exists $use $key]} {
            error "$path:$n: use [dict get $use inst] has no $key"
        }
    }
    return $use
}
