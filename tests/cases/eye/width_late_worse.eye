# Edges move by 1 ps either way in the first half, 4 ps in the second
jitter 1 4
expect height 1.0 0.005
expect width 0.84 0.005
