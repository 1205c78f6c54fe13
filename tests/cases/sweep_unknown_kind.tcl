# A sweep with a kind of cell that the library does not have (line 3).
mirror good_n -type nmos -w 1 -l 0.5 -ratio 2 -fingers 2
widget_nokit odd_w -w 1 -l 0.5
