* uwb_ring start spread bench
.param vc=0
.param step=0 lead=2n
.param on=2n gap=2n edge=20p
.param r1=100p     f1={r1+lead}
.param r2={f1+gap} f2={r2+on+step}
.param r3={f2+gap} f3={r3+on+2*step}
.param r4={f3+gap} f4={r4+on+3*step}
.param r5={f4+gap} f5={r5+on+4*step}
.param r6={f5+gap} f6={r6+on+5*step}
.param r7={f6+gap} f7={r7+on}
Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en 0 pwl(0 0
+ {r1} 0 {r1+edge} {vdd} {f1} {vdd} {f1+edge} 0
+ {r2} 0 {r2+edge} {vdd} {f2} {vdd} {f2+edge} 0
+ {r3} 0 {r3+edge} {vdd} {f3} {vdd} {f3+edge} 0
+ {r4} 0 {r4+edge} {vdd} {f4} {vdd} {f4+edge} 0
+ {r5} 0 {r5+edge} {vdd} {f5} {vdd} {f5+edge} 0
+ {r6} 0 {r6+edge} {vdd} {f6} {vdd} {f6+edge} 0
+ {r7} 0 {r7+edge} {vdd} {f7} {vdd} {f7+edge} 0)
Vc vctrl 0 {vc}
Xdut vdd vss en vctrl out uwb_ring
Cload out 0 100f

.control
* Read the supply and the control voltage
* A 2 ps step moved the level left on the floating a after a stop by up to 0.6 V, so the step is 1 ps.
op
let tmax = 1e-12
set tmax = "$&tmax"
let supply = v(vdd)
let middle = supply / 2
let control = v(vctrl)
set vmid = "$&middle"
set vctrl = "$&control"

* Measure the period on a first burst held for 4 ns
* A run cut short by the step limit leaves a crossing unmeasured, so its meas fails.
alterparam lead = 4n
reset
stop after 12000
tran $tmax 3n 0 $tmax
meas tran third when v(xdut.ring)=$vmid rise=3
meas tran seventh when v(xdut.ring)=$vmid rise=7
let period = (seventh - third) / 4
let period_ps = period * 1e12
let step = period / 6
set step = "$&step"
echo "period $&period_ps ps at vctrl $vctrl V"

* Run the seven bursts, each of the first six stopped a sixth of a period after the last
delete all
alterparam lead = 2n
alterparam step = $step
reset
let times = @ven[pwl]
let finish = times[length(times) - 2] + 100e-12
let limit = ceil(4 * finish / $tmax)
set finish = "$&finish"
set limit = "$&limit"
stop after $limit
tran $tmax $finish 0 $tmax

* Time the first fall of OUT after each enable edge, with the levels just before it
set index = 1
let latest = 0
let earliest = 1
let slowest = 0
while $index le 7
  meas tran enable when v(en)=$vmid rise=$index
  let before = enable - 20e-12
  set before = "$&before"
  set enable = "$&enable"
  meas tran out_level find v(out) at=$before
  meas tran a_level find v(xdut.a) at=$before
  meas tran fall when v(out)=$vmid fall=1 td=$enable
  let delay = fall - enable
  let delay_ps = delay * 1e12
  echo "burst $index: out $&out_level V, a $&a_level V before enable, first fall $&delay_ps ps"

  * Keep the latest over every burst and the spread over bursts after a stop
  if delay gt latest
    let latest = delay
  end
  if $index gt 1
    if delay lt earliest
      let earliest = delay
    end
    if delay gt slowest
      let slowest = delay
    end
  end
  let next = $index + 1
  set index = "$&next"
end
let spread_ps = (slowest - earliest) * 1e12
let latest_ps = latest * 1e12
echo "spread $&spread_ps ps over bursts 2 to 7, latest $&latest_ps ps at vctrl $vctrl V"
.endc
.end
