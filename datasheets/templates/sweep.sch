v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/code_shown.sym} 0 0 0 0 {name=DECK only_toplevel=true value="* Resistor sweep point, written by kerf datasheet
.include CACE\{root\}/build/datasheet/CACE\{DUT_name\}/corners/CACE\{corner\}.spice
.param vc=0
.include CACE\{root\}/build/datasheet/CACE\{DUT_name\}/scaled/rCACE\{rfactor\}.spice
Vdd vdd 0 \{vdd\}
Vss vss 0 0
Ven en 0 pwl(0 0 100p 0 120p \{vdd\})
Vc vctrl 0 \{vc\}
Xdut vdd vss en vctrl out uwb_ring
Cload out 0 100f
.control
op
let supply = v(vdd)
let middle = supply / 2
set vmid = \\"$&middle\\"
reset
tran 2p 6n 0 2p
meas tran ring_top max v(xdut.ring) from=4n to=6n
meas tran ring_bottom min v(xdut.ring) from=4n to=6n
meas tran out_top max v(out) from=4n to=6n
meas tran out_bottom min v(out) from=4n to=6n
let vpp = ring_top - ring_bottom
let outpp = out_top - out_bottom
let level = v(xdut.ring) - $vmid
let points = length(level)
let before = level[0,points-2]
let after = level[1,points-1]
let rising = (before lt 0) and (after ge 0)
let crossings = floor(mean(rising) * length(rising) + 0.5)
let f0 = 0
if crossings ge 7
  meas tran third when v(xdut.ring)=$vmid rise=3
  meas tran seventh when v(xdut.ring)=$vmid rise=7
  let f0 = 4 / (seventh - third)
end
echo \\"point low f0 $&f0 vpp $&vpp out $&outpp\\"
echo $&f0 $&vpp $&outpp > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
echo \\"points done\\"
.endc"}
