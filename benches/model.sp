* uwb_ring model bench
* The stimuli of the tune, burst and off benches at VCTRL = 0 V, VDD/2 and VDD,
* on whichever uwb_ring dut.spice holds: the Verilog-A model (views/) or the
* extracted block. kerf model puts dut.spice and uwb_ring.osdi in the run folder.
.include dut.spice
.param vc=0
.param lead=100n gap=2n
Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en 0 pwl(0 0 100p 0 120p {vdd} {100p+lead} {vdd} {120p+lead} 0
+ {100p+lead+gap} 0 {120p+lead+gap} {vdd})
Vc vctrl 0 {vc}
Xdut vdd vss en vctrl out uwb_ring
Cload out 0 100f

.control
pre_osdi uwb_ring.osdi

* Read the supply from an operating point
op
let supply = v(vdd)
let middle = supply / 2
set vsupply = "$&supply"
set vmid = "$&middle"
echo "supply $vsupply V"

foreach fraction 0 0.5 1
  let vcontrol = $fraction * $vsupply
  set vcs = "$&vcontrol"
  alterparam vc = $vcs

  * Off state: EN is low at the operating point
  destroy all
  reset
  op
  let off_na = -i(vdd) * 1e9
  set off_na = "$&off_na"

  * Tune stimulus: EN held high, f0 and the OUT swing as the tune bench takes them
  destroy all
  alterparam lead = 100n
  reset
  tran 2p 6n 0 2p
  meas tran third when v(out)=$vmid rise=3
  meas tran seventh when v(out)=$vmid rise=7
  meas tran out_top max v(out) from=4n to=6n
  meas tran out_bottom min v(out) from=4n to=6n
  let f0 = 4 / (seventh - third) / 1e9
  let outpp = out_top - out_bottom
  set f0 = "$&f0"
  set outpp = "$&outpp"

  * Burst stimulus: the burst bench's first 2 ns burst and the energy to the next enable edge
  destroy all
  alterparam lead = 2n
  reset
  tran 5p 4.3n 0 5p
  meas tran enable_one when v(en)=$vmid rise=1
  meas tran enable_two when v(en)=$vmid rise=2
  set from = "$&enable_one"
  set to = "$&enable_two"
  meas tran charge integ i(vdd) from=$from to=$to
  meas tran fall when v(out)=$vmid fall=1 td=$from
  let energy_pj = -charge * $vsupply * 1e12
  let first_ps = (fall - enable_one) * 1e12
  echo "model vctrl $vcs V f0 $f0 GHz out $outpp V first $&first_ps ps energy $&energy_pj pJ off $off_na nA"
end
.endc
.end
