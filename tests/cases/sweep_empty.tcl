# A sweep with comments and blank lines only: it lists no cells.

# mirror commented_n -type nmos -w 1 -l 0.5 -ratio 2 -fingers 2
