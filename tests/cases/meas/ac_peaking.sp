* second-order low pass, Q = 1.5, gain 1, natural frequency 10 GHz
* expect gain_db 0.0 0.01
* expect peaking_db 4.03 0.05
vinp inp 0 dc 0 ac 0.5
vinn inn 0 dc 0 ac -0.5
rseriesp inp mp 10.61
lseriesp mp outp 0.2533n
cshuntp outp 0 1p
rseriesn inn mn 10.61
lseriesn mn outn 0.2533n
cshuntn outn 0 1p
.include benches/meas/ac.inc
.end
