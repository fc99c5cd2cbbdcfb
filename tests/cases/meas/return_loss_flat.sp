* 75 ohm differential load
* expect return_loss_db 16.902 0.01
vcc vcc 0 3.45
vsourcep srcp vcc dc 0 ac 0.5
vsourcen srcn vcc dc 0 ac -0.5
rsourcep srcp inp 50
rsourcen srcn inn 50
rloadp inp vcc 37.5
rloadn inn vcc 37.5
.include benches/meas/return_loss.inc
.end
