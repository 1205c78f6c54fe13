# A garbled sweep: the line of the second mirror (line 4) has an unbalanced brace.

mirror good_n -type nmos -w 1 -l 0.5 -ratio 2 -fingers 2
mirror bad_n  -type nmos -w {1 -l 0.5 -ratio 2 -fingers 2
