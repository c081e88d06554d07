* charge_pump pump bench
* The pump's hold node is the ring's VCTRL pin. At 0.3 V, VDD/2 and VDD - 0.3 V
* the ring bursts twice, UP pulses, the ring bursts, DN pulses, and both inputs
* then idle for 1 us with EN low. A sweep of the same stimulus over the hold
* levels gives the range where the up and down steps stay within 20%.
* Each step is read from 0.1 ns before its pulse to 0.9 ns after it. A burst
* pulls the hold node down by about 1 mV and lets it back within about 3 ns
* (schematic, tt), so each pulse starts 3.8 ns after the last burst ends.
.param h=0.9 width=2n edge=50p
Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en 0 pwl(0 0 200p 0 220p {vdd} 2.2n {vdd} 2.22n 0
+ 4.2n 0 4.22n {vdd} 6.2n {vdd} 6.22n 0
+ 14.2n 0 14.22n {vdd} 16.2n {vdd} 16.22n 0)
Vup up 0 pwl(0 0 10n 0 {10n+edge} {vdd} {10n+width} {vdd} {10n+width+edge} 0)
Vdn dn 0 pwl(0 0 20n 0 {20n+edge} {vdd} {20n+width} {vdd} {20n+width+edge} 0)
Xpump vdd vss up dn vctrl charge_pump
Xring vdd vss en vctrl out uwb_ring
Cload out 0 100f

* Hold preset
* The switch sets the hold node in the operating point and opens at 100 ps.
Vh level 0 {h}
Shold vctrl level preset 0 preset_switch
Vpreset preset 0 pwl(0 1 80p 1 100p 0)
.model preset_switch sw vt=0.5 vh=0.1 ron=1 roff=1e15

.control
* Read the supply
op
let supply = v(vdd)
set vsupply = "$&supply"
let middle = supply / 2
set vmiddle = "$&middle"
let top = supply - 0.3
set vtop = "$&top"
let high_stop = supply - 0.05
set vhigh_stop = "$&high_stop"
set up_max = 0
set dn_max = 0
set up_least = 1e99
set dn_least = 1e99
set droop_max = 0

* Steps and droop at the three hold levels, with the ring bursting
foreach level 0.3 $vmiddle $vtop
  destroy all
  alterparam h = $level
  reset
  tran 10p 1.1u 0 100p
  meas tran before_up find v(vctrl) at=9.9n
  meas tran after_up find v(vctrl) at=12.9n
  meas tran before_dn find v(vctrl) at=19.9n
  meas tran after_dn find v(vctrl) at=22.9n
  meas tran idle_start find v(vctrl) at=100n
  meas tran idle_end find v(vctrl) at=1.1u
  let up_mv = (after_up - before_up) * 1000
  let dn_mv = (before_dn - after_dn) * 1000
  let droop = abs(idle_end - idle_start) * 1000 / 1.0
  echo "level $level V: up $&up_mv mV, down $&dn_mv mV, drift $&droop mV/us"
  if abs(up_mv) gt $up_max
    let larger = abs(up_mv)
    set up_max = "$&larger"
  end
  if abs(dn_mv) gt $dn_max
    let larger = abs(dn_mv)
    set dn_max = "$&larger"
  end
  if up_mv lt $up_least
    set up_least = "$&up_mv"
  end
  if dn_mv lt $dn_least
    set dn_least = "$&dn_mv"
  end
  if droop gt $droop_max
    set droop_max = "$&droop"
  end
end

* Hold levels where the up and down steps match, with the ring bursting
* From VDD/2 outward in 0.2 V steps, up to 0.05 V from either rail, as long
* as the smaller step is at least 80% of the larger.
set match_low = 1e99
set match_high = -1e99
foreach direction 1 -1
  set index = 0
  set going = 1
  while $going eq 1
    let sweep_level = $vmiddle + $direction * $index * 0.2
    set going = 0
    if (sweep_level ge 0.05) and (sweep_level le $vhigh_stop)
      set sweep_level = "$&sweep_level"
      destroy all
      alterparam h = $sweep_level
      reset
      tran 10p 23n 0 100p
      meas tran before_up find v(vctrl) at=9.9n
      meas tran after_up find v(vctrl) at=12.9n
      meas tran before_dn find v(vctrl) at=19.9n
      meas tran after_dn find v(vctrl) at=22.9n
      let up_mv = (after_up - before_up) * 1000
      let dn_mv = (before_dn - after_dn) * 1000
      echo "sweep $sweep_level V: up $&up_mv mV, down $&dn_mv mV"
      if (up_mv ge 0.8 * dn_mv) and (dn_mv ge 0.8 * up_mv) and (up_mv gt 0)
        if $sweep_level lt $match_low
          set match_low = "$sweep_level"
        end
        if $sweep_level gt $match_high
          set match_high = "$sweep_level"
        end
        let next = $index + 1
        set index = "$&next"
        set going = 1
      end
    end
  end
end

* Figures of the pump rows
* A step of the wrong sense at any level is printed as that step, not as its
* size, so the row reads it as failed.
if $up_least le 0
  set up_max = $up_least
end
if $dn_least le 0
  set dn_max = $dn_least
end
let step_max = $up_max
if $dn_max gt $up_max
  let step_max = $dn_max
end
if $up_max le 0
  let step_max = $up_max
end
if $dn_max le 0
  let step_max = $dn_max
end
echo "step_up_mv = $up_max"
echo "step_down_mv = $dn_max"
echo "step_mv = $&step_max"
echo "droop_mv_per_us = $droop_max"
if $match_high ge $match_low
  echo "match_low_v = $match_low"
  echo "match_high_v = $match_high"
else
  echo "no hold level with matched steps"
end
.endc
.end
