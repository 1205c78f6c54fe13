# A deliberately garbled sizes file (a test input): its braces do not close.
set K 4
set m1_w {1.0
