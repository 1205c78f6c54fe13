# A sweep whose mirror on line 3 has an option without its value (-fingers).
mirror good_n -type nmos -w 1 -l 0.5 -ratio 2 -fingers 2
mirror odd_n  -type nmos -w 1 -l 0.5 -ratio 2 -fingers
