# Small passive arrays for tests/resarray.test and tests/mimarray.test
resarray small_res_u4_tap2_vd  -w 0.35 -l 1 -units 4 -taps {2} -dummy VD
resarray small_res_u3_ring     -w 0.69 -l 1 -units 3 -ring 1
resarray small_res_u9_taps_rows3 -w 0.35 -l 1 -units 9 -taps {2 4 7} -rows 3 -dummy VD
resarray small_res_u6_chains_rows2 -w 0.69 -l 1 -units 6 -rows 2 -ring 1 -chains {{2 A C} {3 C D} {1 A D}}
mimarray small_mim_1to2        -w 5 -l 3 -rows 3 -cols 2 -ratio {1 2}
