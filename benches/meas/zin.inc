* least real part of each follower's differential input impedance
.control
save v(xdut.zin1p) v(xdut.zin1n) i(v.xdut.vzin1p) i(v.xdut.vzin1n)
save v(xdut.xcore.zin2p) v(xdut.xcore.zin2n) i(v.xdut.xcore.vzin2p) i(v.xdut.xcore.vzin2n)
ac dec 40 100meg 300g

* Differential voltage at the bases over the differential current into them
let zin1 = (v(xdut.zin1p)-v(xdut.zin1n))/((i(v.xdut.vzin1p)-i(v.xdut.vzin1n))/2)
let zin2 = (v(xdut.xcore.zin2p)-v(xdut.xcore.zin2n))/((i(v.xdut.xcore.vzin2p)-i(v.xdut.xcore.vzin2n))/2)
let rin1 = real(zin1)
let rin2 = real(zin2)
meas ac r_ef1_ohm min rin1 from=100meg to=300g
meas ac r_ef2_ohm min rin2 from=100meg to=300g

* Take the worse follower
let r_least_ohm = r_ef1_ohm
if r_ef2_ohm < r_ef1_ohm
  let r_least_ohm = r_ef2_ohm
end
print r_least_ohm
.endc
