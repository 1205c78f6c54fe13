* run at sf, 1.8 V, -40 C
