* single pole at 10 GHz with a gain of 2
* expect gain_db 6.021 0.01
* expect bw_ghz 10.0 0.1
* expect peaking_db 0.0 0.01
vinp inp 0 dc 0 ac 0.5
vinn inn 0 dc 0 ac -0.5
eampp ap 0 inp 0 2
eampn an 0 inn 0 2
rpolep ap outp 1k
cpolep outp 0 15.9155f
rpolen an outn 1k
cpolen outn 0 15.9155f
.include benches/meas/ac.inc
.end
