* uwb_ring burst stop bench
.param vc=0 stop=10n
Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en 0 pwl(0 0 100p 0 120p {vdd} {stop} {vdd} {stop+20p} 0)
Vc vctrl 0 {vc}
Xdut vdd vss en vctrl out uwb_ring
Cload out 0 100f

.control
* Read the supply from an operating point
op
let middle = v(vdd) / 2
set vmid = "$&middle"

foreach vcs 0 $&v(vdd)
  * Time the ring on a burst that runs through
  * Each tran opens a new plot, so figures of the last plot are carried in set variables.
  alterparam vc = $vcs
  alterparam stop = 10n
  reset
  tran 2p 3n 0 2p
  meas tran third when v(xdut.ring)=$vmid rise=3
  meas tran seventh when v(xdut.ring)=$vmid rise=7
  let period = (seventh - third) / 4
  let period_ps = period * 1e12
  set period = "$&period"
  set start = "$&third"
  echo "ring period at vctrl $vcs V: $&period_ps ps"

  * Stop six bursts a sixth of a period apart, from the third rise on
  set index = 0
  while $index lt 6
    let stop_time = $start + $index * $period / 6
    let finish = stop_time + 2.5e-9
    set stop_time = "$&stop_time"
    alterparam stop = $stop_time
    reset
    tran 2p $&finish 0 2p

    * Levels at the end of the off interval
    let last = length(time) - 1
    let a_end = v(xdut.a)[last]
    let b_end = v(xdut.b)[last]
    let ring_end = v(xdut.ring)[last]
    let out_end = v(out)[last]
    let supply_end = v(vdd)[last]
    let after_ps = $index * $period / 6 * 1e12
    let number = $index + 1
    echo "stop $&number at vctrl $vcs V, $&after_ps ps after rise 3: a $&a_end V, b $&b_end V, ring $&ring_end V, out $&out_end V, supply $&supply_end V"
    set index = "$&number"
  end
end
.endc
.end
