# The finger order of a differential pair's rows as text, lower row first, with the end
# dummies: for example DAABBD/DBBAAD at 4 fingers a side.
proc bricks::diffpair_pattern {p} {
    return [join [lmap row [dict get $p rows] {string cat D [join $row ""] D}] /]
}
