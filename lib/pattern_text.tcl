# A row's finger pattern as text, two fingers a unit and a dummy at each end: DBBAABBD
proc bricks::pattern_text {units} {
    return D[join [lmap u $units {string repeat $u 2}] ""]D
}
