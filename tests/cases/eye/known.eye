# Rising edges 3 ps late and falling edges 2 ps early leave 45 ps of the
# 50 ps interval. Ones sag by 10 % and zeros rise by 15 % of the swing.
rise_shift 3
fall_shift -2
dip_one 0.1 0.1
bump_zero 0.15 0.15
expect height 0.75 0.005
expect width 0.90 0.005
