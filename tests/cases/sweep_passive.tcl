# A good sweep of small passive arrays, built by tests/resarray.test and tests/mimarray.test into
# build/tests/: a resistor array with a tap and a dummy net of its own, one in a ring without
# taps, and a 1:2 MiM array.
resarray small_res_u4_tap2_vd  -w 0.35 -l 1 -units 4 -taps {2} -dummy VD
resarray small_res_u3_ring     -w 0.69 -l 1 -units 3 -ring 1
mimarray small_mim_1to2        -w 5 -l 3 -rows 3 -cols 2 -ratio {1 2}
