* uwb_ring VCTRL pin bench
.param vc=0
.param on=2n gap=2n edge=20p
.param r1=200p     f1={r1+on}
.param r2={f1+gap} f2={r2+on}
.param r3={f2+gap} f3={r3+on}
Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en 0 pwl(0 0
+ {r1} 0 {r1+edge} {vdd} {f1} {vdd} {f1+edge} 0
+ {r2} 0 {r2+edge} {vdd} {f2} {vdd} {f2+edge} 0
+ {r3} 0 {r3+edge} {vdd} {f3} {vdd} {f3+edge} 0)
Xdut vdd vss en vctrl out uwb_ring
Cload out 0 100f

* Hold capacitor of the charge pump
* The switch sets the hold node in the operating point and opens 100 ps before the first burst.
Vc source 0 {vc}
Shold vctrl source hold 0 hold_switch
Vhold hold 0 pwl(0 1 80p 1 100p 0)
.model hold_switch sw vt=0.5 vh=0.1 ron=1 roff=1e15
Chold vctrl 0 1p

.control
* Read the supply
op
let supply = v(vdd)
let middle = supply / 2
set vsupply = "$&supply"
let half = supply / 2
set vmid = "$&middle"
set vhalf = "$&half"
set kick_max = 0

* Take the pin current with EN low, from 0 V to the supply in 18 steps
let dc_step = supply / 18
let dc_stop = supply + dc_step / 2
dc vc 0 $&dc_stop $&dc_step
let pin = -i(vc) * 1e9
let pin_abs = abs(pin)
let pin_max = vecmax(pin_abs)
let pin_min = vecmin(pin)
let pin_top = vecmax(pin)
echo "pin current with EN low: $&pin_min to $&pin_top nA over vctrl 0 to $vsupply V"
set pin_max = "$&pin_max"

* Burst three times from a floating hold node at each level
foreach vcs 0 $vhalf $vsupply
  destroy all
  delete all
  alterparam vc = $vcs
  reset
  let limit = ceil(4 * 12.3e-9 / 2e-12)
  set limit = "$&limit"
  stop after $limit
  tran 2p 12.3n 0 2p
  set index = 1
  while $index le 3
    meas tran enable when v(en)=$vmid rise=$index
    let before = enable - 20e-12
    let after = enable + 4e-9 - 20e-12
    set before = "$&before"
    set after = "$&after"
    meas tran hold_before find v(vctrl) at=$before
    meas tran hold_after find v(vctrl) at=$after
    let kick_mv = (hold_after - hold_before) * 1e3
    let kick_abs = abs(kick_mv)
    echo "burst $index from vctrl $vcs V: hold $&hold_before V before, kick $&kick_mv mV"
    if kick_abs gt $kick_max
      set kick_max = "$&kick_abs"
    end
    let next = $index + 1
    set index = "$&next"
  end
end

* Figures of the pin, largest in magnitude
echo "kick_mv = $kick_max"
echo "pin_na = $pin_max"
.endc
.end
