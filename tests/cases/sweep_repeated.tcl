# A sweep that names one cell twice (the second time on line 3).
mirror twice_n -type nmos -w 1 -l 0.5 -ratio 2 -fingers 2
mirror twice_n -type nmos -w 2 -l 0.5 -ratio 2 -fingers 2
