* uwb_ring tune bench
.param vc=0
Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en 0 pwl(0 0 100p 0 120p {vdd})
Vc vctrl 0 {vc}
Xdut vdd vss en vctrl out uwb_ring
Cload out 0 100f

.control
* Read the supply from an operating point
op
let supply = v(vdd)
let middle = supply / 2
let steps = ceil(supply / 0.3 - 1e-6)
set vsupply = "$&supply"
set vmid = "$&middle"
set steps = "$&steps"
echo "supply $vsupply V, $steps steps"

set fmax = 0
set fmin = 1e99
set vppmin = 1e99
set outmin = 1e99
set running = 0

* Step VCTRL from 0 V to the supply, at most 0.3 V apart
set index = 0
while $index le $steps
  let vcontrol = $index * $vsupply / $steps
  set vcs = "$&vcontrol"
  alterparam vc = $vcs
  reset
  tran 2p 6n 0 2p

  * Swing over the last 2 ns, so a stopped ring gives about 0 V
  meas tran ring_top max v(xdut.ring) from=4n to=6n
  meas tran ring_bottom min v(xdut.ring) from=4n to=6n
  meas tran out_top max v(out) from=4n to=6n
  meas tran out_bottom min v(out) from=4n to=6n
  let vpp = ring_top - ring_bottom
  let outpp = out_top - out_bottom
  if vpp lt $vppmin
    set vppmin = "$&vpp"
  end
  if outpp lt $outmin
    set outmin = "$&outpp"
  end

  * Count rising mid-supply crossings before measuring the period
  * The count is rounded, because mean times length can land just under a
  * whole number (7/55*55 is under 7).
  let level = v(xdut.ring) - $vmid
  let points = length(level)
  let before = level[0,points-2]
  let after = level[1,points-1]
  let rising = (before lt 0) and (after ge 0)
  let crossings = floor(mean(rising) * length(rising) + 0.5)
  if crossings ge 7
    meas tran third when v(xdut.ring)=$vmid rise=3
    meas tran seventh when v(xdut.ring)=$vmid rise=7
    let f0 = 4 / (seventh - third) / 1e9
    echo "point vctrl $vcs V f0 $&f0 GHz vpp $&vpp V out $&outpp V"
    set running = 1
    if f0 gt $fmax
      set fmax = "$&f0"
    end
    if f0 lt $fmin
      set fmin = "$&f0"
    end
  else
    echo "point vctrl $vcs V stopped vpp $&vpp V out $&outpp V"
  end
  let next = $index + 1
  set index = "$&next"
end

* Figures of the tune rows
if $running eq 1
  let ratio = $fmax / $fmin
  echo "f0_max_ghz = $fmax"
  echo "f0_min_ghz = $fmin"
  echo "tuning_ratio = $&ratio"
end
echo "vpp_min_v = $vppmin"
echo "out_vpp_min_v = $outmin"
.endc
.end
