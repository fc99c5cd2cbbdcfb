* -60 ohm at the first follower, 150 ohm at the second
* expect r_ef1_ohm -60 0.01
* expect r_ef2_ohm 150 0.01
* expect r_least_ohm -60 0.01
vcc vcc 0 3.45
vsourcep srcp vcc dc 0 ac 0.5
vsourcen srcn vcc dc 0 ac -0.5
xdut srcp srcn vcc ladder

.subckt ladder inp inn vcc
vzin1p inp zin1p 0
vzin1n inn zin1n 0

* 20 ohm in series with -50 ohm on each side
rfirstp zin1p midp 20
rfirstn zin1n midn 20
gnegativep midp vcc midp vcc -0.02
gnegativen midn vcc midn vcc -0.02

vdrivep drivep vcc dc 0 ac 0.5
vdriven driven vcc dc 0 ac -0.5
xcore drivep driven vcc follower
.ends ladder

.subckt follower e1p e1n vcc
vzin2p e1p zin2p 0
vzin2n e1n zin2n 0
rsecondp zin2p vcc 75
rsecondn zin2n vcc 75
.ends follower

.include benches/meas/zin.inc
.end
