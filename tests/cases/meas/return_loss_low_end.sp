* 100 ohm behind 2 nF in each leg, worst at 10 MHz
* expect return_loss_db 22.0 0.05
vcc vcc 0 3.45
vsourcep srcp vcc dc 0 ac 0.5
vsourcen srcn vcc dc 0 ac -0.5
rsourcep srcp inp 50
rsourcen srcn inn 50
cblockp inp mp 2n
cblockn inn mn 2n
rloadp mp vcc 50
rloadn mn vcc 50
.include benches/meas/return_loss.inc
.end
