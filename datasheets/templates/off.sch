v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/code_shown.sym} 0 0 0 0 {name=DECK only_toplevel=true value="* CACE template of the off bench, written by kerf datasheet from benches/off.sp
.include CACE\{root\}/build/datasheet/CACE\{DUT_name\}/corners/CACE\{corner\}.spice
.include CACE\{DUT_path\}
Vdd vdd 0 \{vdd\}
Vss vss 0 0
Ven en 0 0
Vc vctrl 0 0
Xdut vdd vss en vctrl out CACE\{DUT_name\}
Cload out 0 100f

.control
set kerf_supply_na = 0
* Read the supply from an operating point
op
let supply = v(vdd)
set vsupply = \\"$&supply\\"

* Sweep VCTRL over the whole range with EN low
dc Vc 0 $vsupply 0.05
let current = -i(Vdd) * 1e9
meas dc highest max current
meas dc lowest min current
echo \\"range $&lowest to $&highest nA over VCTRL 0 to $vsupply V\\"
echo \\"supply_na = $&highest\\"
set kerf_supply_na = \\"$&highest\\"

* Level of a, held by the reset device alone
let drop = (v(vdd) - v(xdut.a)) * 1000
meas dc a_least min v(xdut.a)
meas dc a_drop max drop
echo \\"a least $&a_least V over VCTRL 0 to $vsupply V\\"
echo \\"a_drop_mv = $&a_drop\\"
* Figures to the data file of CACE
echo $kerf_supply_na > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc"}
