# A sweep with a cell name that is no Magic or SPICE name (line 2).
mirror Bad-Name -type nmos -w 1 -l 0.5 -ratio 2 -fingers 2
