# A good sweep of two small mirrors, built by tests/all.tcl into build/tests/ (one NMOS, one split PMOS).
mirror small_n_1to2_f2        -type nmos -w 0.42 -l 0.15 -ratio 2 -fingers 2
mirror small_p_split_1to1_f4  -type pmos -w 0.42 -l 0.15 -ratio 1 -fingers 4 -split 1
