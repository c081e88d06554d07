* uwb_ring switch release bench
.param vc=0
Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en 0 pwl(0 0 100p 0 120p {vdd})
Vc vctrl 0 {vc}
Xdut vdd vss en vctrl out uwb_ring
Cload out 0 100f

.control
* Time the first OUT edge and the switch release from EN
op
let middle = v(vdd) / 2
set vmid = "$&middle"
foreach vcs 0 $&v(vdd)
  alterparam vc = $vcs
  reset
  tran 1p 1.5n 0 1p
  meas tran enable when v(en)=$vmid rise=1
  meas tran first when v(out)=$vmid fall=1
  meas tran release_p when v(xdut.en_dly_b)=$vmid fall=1
  meas tran release_n when v(xdut.en_dly)=$vmid rise=1
  let first_ns = (first - enable) * 1e9
  let release_p_ns = (release_p - enable) * 1e9
  let release_n_ns = (release_n - enable) * 1e9
  echo "release at vctrl $vcs V: first crossing $&first_ns ns, en_dly_b $&release_p_ns ns, en_dly $&release_n_ns ns"
end
.endc
.end
