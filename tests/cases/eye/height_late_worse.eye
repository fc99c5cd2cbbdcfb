# Ones sag most in the second half of the window, zeros rise most in the first
dip_one 0.05 0.2
bump_zero 0.1 0.02
expect height 0.70 0.005
expect width 1.0 0.005
