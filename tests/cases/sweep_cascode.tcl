# One cascoded mirror with a cascode of its own size, for the bias generator
mirror small_n_casc_1to2_f2 -type nmos -w 1 -l 1 -ratio {1 2} -fingers 2 -cascode 1 -cascode_w 2 -cascode_l 0.5
