* second follower's nodes present, its current probes gone
* expect failure
vcc vcc 0 3.45
vsourcep srcp vcc dc 0 ac 0.5
vsourcen srcn vcc dc 0 ac -0.5
xdut srcp srcn vcc ladder

.subckt ladder inp inn vcc
vzin1p inp zin1p 0
vzin1n inn zin1n 0
rfirstp zin1p vcc 75
rfirstn zin1n vcc 75
vdrivep drivep vcc dc 0 ac 0.5
vdriven driven vcc dc 0 ac -0.5
xcore drivep driven vcc follower
.ends ladder

.subckt follower e1p e1n vcc
rseriesp e1p zin2p 1m
rseriesn e1n zin2n 1m
rsecondp zin2p vcc 75
rsecondn zin2n vcc 75
.ends follower

.include benches/meas/zin.inc
.end
