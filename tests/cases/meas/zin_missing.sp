* second follower's probe missing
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
.ends ladder

.include benches/meas/zin.inc
.end
