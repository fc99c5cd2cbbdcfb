* 100 ohm with 100 fF across, worst at 8 GHz
* expect return_loss_db 12.26 0.02
vcc vcc 0 3.45
vsourcep srcp vcc dc 0 ac 0.5
vsourcen srcn vcc dc 0 ac -0.5
rsourcep srcp inp 50
rsourcen srcn inn 50
rloadp inp vcc 50
rloadn inn vcc 50
cacross inp inn 100f
.include benches/meas/return_loss.inc
.end
