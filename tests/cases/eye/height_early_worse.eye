# Ones sag most in the first half of the window, zeros rise most in the second
dip_one 0.2 0.05
bump_zero 0.02 0.1
expect height 0.70 0.005
expect width 1.0 0.005
