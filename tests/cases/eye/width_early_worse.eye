# Edges move by 4 ps either way in the first half, 1 ps in the second
jitter 4 1
expect height 1.0 0.005
expect width 0.84 0.005
