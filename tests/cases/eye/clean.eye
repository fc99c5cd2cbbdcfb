# Raised-cosine NRZ at the settled levels, one symbol and 33 ps late
latency 83
expect height 1.0 0.005
expect width 1.0 0.005
