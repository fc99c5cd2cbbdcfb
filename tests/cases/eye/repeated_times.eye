# ngspice prints tiny steps as repeated times at ten digits
repeat 7
expect height 1.0 0.005
expect width 1.0 0.005
