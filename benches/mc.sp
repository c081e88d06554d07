* uwb_ring mismatch bench
.param vc=0
Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en 0 pwl(0 0 100p 0 120p {vdd})
Vc vctrl 0 {vc}
Xdut vdd vss en vctrl out uwb_ring
Cload out 0 100f

.control
* Read the supply
op
let supply = v(vdd)
let middle = supply / 2
set vsupply = "$&supply"
set vmid = "$&middle"

* Time the ring at both ends of the tuning range, one sample for both
* A run cut short by the step limit, or a slow ring, leaves f0 as none, which
* signoff reads as a missed row.
set f0_fast = none
set f0_slow = none
foreach vcs 0 $vsupply
  destroy all
  delete all
  alterparam vc = $vcs
  reset
  stop after 6000
  tran 2p 3n 0 2p

  * Count the rising crossings first, since a measure that finds none voids the run
  let level = v(xdut.ring) - $vmid
  let points = length(level)
  let ring_before = level[0,points-2]
  let ring_after = level[1,points-1]
  let rising = (ring_before lt 0) and (ring_after ge 0)
  let rises = floor(mean(rising) * length(rising) + 0.5)
  if rises ge 7
    meas tran third when v(xdut.ring)=$vmid rise=3
    meas tran seventh when v(xdut.ring)=$vmid rise=7
    let f0 = 4 / (seventh - third) / 1e9
    echo "f0 $&f0 GHz at vctrl $vcs V"
    if $vcs eq 0
      set f0_fast = "$&f0"
    else
      set f0_slow = "$&f0"
    end
  else
    echo "f0 not found at vctrl $vcs V: $&rises rising crossings of ring in 3 ns, 7 needed"
  end
end

echo "f0_fast_ghz = $f0_fast"
echo "f0_slow_ghz = $f0_slow"
.endc
.end
