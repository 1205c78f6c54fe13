# A limits file whose corner holds a line that is not `key = value` (a test input).
[[corner]]
name = "tt_27"
process = "tt"
temp 27
