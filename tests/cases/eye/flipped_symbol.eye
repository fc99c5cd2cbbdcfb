# One sent one inside a run shows as a zero, which closes the eye
flip 25
expect height 0.0 0.005
expect width 1.0 0.005
