* uwb_ring off bench
* Test case: the stand-in ngspice fails on this deck (failrun)
Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en 0 0
Vc vctrl 0 0
Xdut vdd vss en vctrl out uwb_ring
Cload out 0 100f

.control
* Read the supply from an operating point
op
let supply = v(vdd)
set vsupply = "$&supply"

* Sweep VCTRL over the whole range with EN low
dc Vc 0 $vsupply 0.05
let current = -i(Vdd) * 1e9
meas dc highest max current
meas dc lowest min current
echo "range $&lowest to $&highest nA over VCTRL 0 to $vsupply V"
echo "supply_na = $&highest"

* Level of a, held by the reset device alone
let drop = (v(vdd) - v(xdut.a)) * 1000
meas dc a_least min v(xdut.a)
meas dc a_drop max drop
echo "a least $&a_least V over VCTRL 0 to $vsupply V"
echo "a_drop_mv = $&a_drop"
.endc
.end
