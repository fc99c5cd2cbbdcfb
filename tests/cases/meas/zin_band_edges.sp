* least real parts at the two ends of the sweep
* expect r_ef1_ohm 63.93 0.05
* expect r_ef2_ohm -193.78 0.05
* expect r_least_ohm -193.78 0.05
vcc vcc 0 3.45
vsourcep srcp vcc dc 0 ac 0.5
vsourcen srcn vcc dc 0 ac -0.5
xdut srcp srcn vcc ladder

.subckt ladder inp inn vcc
vzin1p inp zin1p 0
vzin1n inn zin1n 0

* 10 ohm in series with 100 ohm and 10 fF, least at 300 GHz
rfirstp zin1p midp 10
rfirstn zin1n midn 10
rshuntp midp vcc 100
rshuntn midn vcc 100
cshuntp midp vcc 10f
cshuntn midn vcc 10f

vdrivep drivep vcc dc 0 ac 0.5
vdriven driven vcc dc 0 ac -0.5
xcore drivep driven vcc follower
.ends ladder

* 100 ohm in series with -200 ohm and 1 pF, least at 100 MHz
.subckt follower e1p e1n vcc
vzin2p e1p zin2p 0
vzin2n e1n zin2n 0
rseriesp zin2p midp 100
rseriesn zin2n midn 100
gnegativep midp vcc midp vcc -0.005
gnegativen midn vcc midn vcc -0.005
cshuntp midp vcc 1p
cshuntn midn vcc 1p
.ends follower

.include benches/meas/zin.inc
.end
