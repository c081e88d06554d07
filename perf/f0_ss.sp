* uwb_ring f0 at VCTRL 0 V
Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en 0 pwl(0 0 100p 0 120p {vdd})
Vc vctrl 0 0
Xdut vdd vss en vctrl out uwb_ring
Cload out 0 100f

.control
* Read the mid-supply level from an operating point
op
let middle = v(vdd) / 2
set vmid = "$&middle"

* Time four periods from the third rising crossing of the ring node
* The step limit is four times the 2000 steps of a clean run. A run cut short
* by it leaves a crossing unmeasured, so its meas fails and no f0 is printed.
stop after 8000
tran 2p 4n 0 2p
meas tran third when v(xdut.ring)=$vmid rise=3
meas tran seventh when v(xdut.ring)=$vmid rise=7
let f0 = 4 / (seventh - third) / 1e9
echo "f0 = $&f0"
.endc
.end
