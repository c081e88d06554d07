v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/code_shown.sym} 0 0 0 0 {name=DECK only_toplevel=true value="* CACE template of the burst bench, written by kerf datasheet from benches/burst.sp
.include CACE\{root\}/build/datasheet/CACE\{DUT_name\}/corners/CACE\{corner\}.spice
.include CACE\{DUT_path\}
* Integrate with gear: on the extracted block at sf the trapezoidal rule
* stopped with \\"Timestep too small\\" at the end of the seventh burst, which
* voids the run, while gear ran it through with figures within 0.4 ps.
.option method=gear
.param vc=0
.param step=0 lead=2n
.param on=2n gap=2n edge=20p
.param r1=100p     f1=\{r1+lead\}
.param r2=\{f1+gap\} f2=\{r2+on+step\}
.param r3=\{f2+gap\} f3=\{r3+on+2*step\}
.param r4=\{f3+gap\} f4=\{r4+on+3*step\}
.param r5=\{f4+gap\} f5=\{r5+on+4*step\}
.param r6=\{f5+gap\} f6=\{r6+on+5*step\}
.param r7=\{f6+gap\} f7=\{r7+on\}
Vdd vdd 0 \{vdd\}
Vss vss 0 0
Ven en 0 pwl(0 0
+ \{r1\} 0 \{r1+edge\} \{vdd\} \{f1\} \{vdd\} \{f1+edge\} 0
+ \{r2\} 0 \{r2+edge\} \{vdd\} \{f2\} \{vdd\} \{f2+edge\} 0
+ \{r3\} 0 \{r3+edge\} \{vdd\} \{f3\} \{vdd\} \{f3+edge\} 0
+ \{r4\} 0 \{r4+edge\} \{vdd\} \{f4\} \{vdd\} \{f4+edge\} 0
+ \{r5\} 0 \{r5+edge\} \{vdd\} \{f5\} \{vdd\} \{f5+edge\} 0
+ \{r6\} 0 \{r6+edge\} \{vdd\} \{f6\} \{vdd\} \{f6+edge\} 0
+ \{r7\} 0 \{r7+edge\} \{vdd\} \{f7\} \{vdd\} \{f7+edge\} 0)
Vc vctrl 0 \{vc\}
Xdut vdd vss en vctrl out CACE\{DUT_name\}
Cload out 0 100f

.control
set kerf_t_first_ns = inf
set kerf_start_spread_ps = inf
set kerf_energy_pj = 0
* Read the supply
* The step is 5 ps. Against a 2 ps step it moved each first-fall delay by under
* 0.1 ps on the extracted block at tt and ss, and by under 0.6 ps with the reset
* drain opened at ss, although the level left on the floating a then moves with
* the step.
op
let tmax = 5e-12
set tmax = \\"$&tmax\\"
let supply = v(vdd)
let middle = supply / 2
set vsupply = \\"$&supply\\"
set vmid = \\"$&middle\\"
set latest = 0
set earliest = 1e99
set energy_max = 0
set found = 1

foreach vcs 0 $vsupply
  * Measure the period on a first burst held for 4 ns
  destroy all
  delete all
  alterparam vc = $vcs
  alterparam lead = 4n
  alterparam step = 0
  reset
  stop after 3200
  tran $tmax 4n 0 $tmax

  * Count the ring's rising mid-supply crossings before measuring the period
  * A measure that finds no crossing voids the whole run, so a slow or stopped
  * ring, or a run cut short by the step limit, is counted here instead. Its
  * bursts then run without stop phases, and the start figures are not found.
  * Counts are rounded, because mean times length can land just under a whole
  * number.
  let level = v(xdut.ring) - $vmid
  let points = length(level)
  let ring_before = level[0,points-2]
  let ring_after = level[1,points-1]
  let rising = (ring_before lt 0) and (ring_after ge 0)
  let rises = floor(mean(rising) * length(rising) + 0.5)
  if rises ge 7
    meas tran third when v(xdut.ring)=$vmid rise=3
    meas tran seventh when v(xdut.ring)=$vmid rise=7
    let period = (seventh - third) / 4
    let period_ps = period * 1e12
    let step = period / 6
    set step = \\"$&step\\"
    echo \\"period $&period_ps ps at vctrl $vcs V\\"
    set end_found = 1
  else
    set step = 0
    set found = 0
    set end_found = 0
    echo \\"period not found at vctrl $vcs V: $&rises rising crossings of ring in 4 ns, 7 needed\\"
  end

  * Run seven bursts, each of the first six stopped a sixth of a period after the last
  destroy all
  delete all
  alterparam lead = 2n
  alterparam step = $step
  reset
  let times = @ven[pwl]
  let finish = times[length(times) - 2] + 100e-12
  let limit = ceil(4 * finish / $tmax)
  set finish = \\"$&finish\\"
  set limit = \\"$&limit\\"
  stop after $limit
  tran $tmax $finish 0 $tmax

  * Take the supply energy of burst 1, from its enable edge to the next one
  meas tran enable_one when v(en)=$vmid rise=1
  meas tran enable_two when v(en)=$vmid rise=2
  set from = \\"$&enable_one\\"
  set to = \\"$&enable_two\\"
  meas tran charge integ i(vdd) from=$from to=$to
  let energy_pj = -charge * $vsupply * 1e12
  echo \\"energy $&energy_pj pJ in burst 1 at vctrl $vcs V\\"
  if energy_pj gt $energy_max
    set energy_max = \\"$&energy_pj\\"
  end

  * Find OUT's falling mid-supply crossings, each by the time point before it
  let out_offset = v(out) - $vmid
  let points = length(out_offset)
  let out_before = out_offset[0,points-2]
  let out_after = out_offset[1,points-1]
  let falling = (out_before ge 0) and (out_after lt 0)
  let fall_times = time[0,points-2]

  * Time the first fall of OUT after each enable edge, with OUT's level just before it
  set index = 1
  set end_latest = 0
  set end_earliest = 1e99
  while $index le 7
    meas tran enable when v(en)=$vmid rise=$index
    let before = enable - 20e-12
    set before = \\"$&before\\"
    set enable = \\"$&enable\\"
    meas tran out_level find v(out) at=$before
    let falls = floor(mean(falling and (fall_times gt $enable)) * length(falling) + 0.5)
    if falls ge 1
      meas tran fall when v(out)=$vmid fall=1 td=$enable
      let delay_ps = (fall - enable) * 1e12
      echo \\"burst $index at vctrl $vcs V: out $&out_level V before enable, first fall $&delay_ps ps\\"
      if delay_ps gt $latest
        set latest = \\"$&delay_ps\\"
      end
      if delay_ps lt $earliest
        set earliest = \\"$&delay_ps\\"
      end
      if delay_ps gt $end_latest
        set end_latest = \\"$&delay_ps\\"
      end
      if delay_ps lt $end_earliest
        set end_earliest = \\"$&delay_ps\\"
      end
    else
      set found = 0
      set end_found = 0
      echo \\"burst $index at vctrl $vcs V: out $&out_level V before enable, first fall not found\\"
    end
    let next = $index + 1
    set index = \\"$&next\\"
  end
  if $end_found eq 1
    let end_spread = $end_latest - $end_earliest
    echo \\"spread $&end_spread ps over the seven bursts at vctrl $vcs V\\"
  end
end

* Figures of the start-up and energy rows, over every burst and both ends
* Without a period or a first fall the start figures are not printed, so
* signoff reads the first_crossing and start_repeat rows as missed.
if $found eq 1
  let t_first_ns = $latest / 1000
  let start_spread_ps = $latest - $earliest
  echo \\"t_first_ns = $&t_first_ns\\"
  set kerf_t_first_ns = \\"$&t_first_ns\\"
  echo \\"start_spread_ps = $&start_spread_ps\\"
  set kerf_start_spread_ps = \\"$&start_spread_ps\\"
else
  echo \\"first crossing not found: t_first_ns and start_spread_ps are not printed\\"
end
echo \\"energy_pj = $energy_max\\"
set kerf_energy_pj = \\"$energy_max\\"
* Figures to the data file of CACE
echo $kerf_t_first_ns $kerf_start_spread_ps $kerf_energy_pj > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc"}
