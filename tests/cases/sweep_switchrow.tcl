# Small switch rows for tests/switchrow.test
switchrow small_switch_c1_f1  -type nmos -w 0.42 -l 0.15 -fingers 1 -count 1
switchrow small_switch_c2_f3  -type pmos -w 1 -l 0.5 -fingers 3 -count 2 -drains {OA OB} -gates {EA EB} -source VP
switchrow small_switch_c7_f2  -type nmos -w 1 -l 0.15 -fingers 2 -count 7
# Unequal widths in both orders
switchrow small_switch_narrow_wide -type nmos -devices {{name N w 0.42 l 1 fingers 1 drain DN gate GN source S} {name W w 3 l 0.5 fingers 2 drain DW gate GW source S}}
switchrow small_switch_wide_narrow -type nmos -devices {{name W w 3 l 0.5 fingers 2 drain DW gate GW source S} {name N w 0.42 l 1 fingers 1 drain DN gate GN source S}}
# Nets in two roles: each device's gate is the other's drain or source
switchrow small_switch_crossed -type pmos -devices {{name P w 0.42 l 1 fingers 1 drain VN gate X source Y} {name Q w 1 l 2 fingers 3 drain X gate Y source VP}}
