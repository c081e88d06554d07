* uwb_ring hand calculation inputs at ss
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp 85
.param vdd=1.71 vg=1.71 vd=0.855
Vg g 0 {vg}
Vd d 0 {vd}
Xn15 d g 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Vp pd 0 {vdd}
Vpg pg 0 {vdd-vg}
Vpd pdr 0 {vdd-vd}
Xp15 pdr pg pd pd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp18 pdr pg pd pd sky130_fd_pr__pfet_01v8 W=1 L=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
* Drive current per um at the two points of I_eff
alterparam vg=1.71
alterparam vd=0.855
reset
op
let nh = -i(Vd)
let ph15 = @m.xp15.msky130_fd_pr__pfet_01v8[id]
let ph18 = @m.xp18.msky130_fd_pr__pfet_01v8[id]
set nhigh = "$&nh"
set phigh15 = "$&ph15"
set phigh18 = "$&ph18"
alterparam vg=0.855
alterparam vd=1.71
reset
op
let nl = -i(Vd)
let pl15 = @m.xp15.msky130_fd_pr__pfet_01v8[id]
let pl18 = @m.xp18.msky130_fd_pr__pfet_01v8[id]
let ieff_n = ($nhigh + nl) / 2 * 1e6
let ieff_p15 = abs($phigh15 + pl15) / 2 * 1e6
let ieff_p18 = abs($phigh18 + pl18) / 2 * 1e6
echo "ieff_n_ua_per_um = $&ieff_n"
echo "ieff_p15_ua_per_um = $&ieff_p15"
echo "ieff_p18_ua_per_um = $&ieff_p18"

* Gate capacitance per um at full drive, drain capacitance per um when off, by AC current at 1 MHz
* The PMOS figures are the mean of the L = 0.15 um and L = 0.18 um devices, which share their nodes
alterparam vg=1.71
alterparam vd=0.855
reset
alter @Vg[acmag] = 1
ac lin 1 1meg 1meg
let cgn = imag(-i(Vg)) / (2 * pi * 1e6) * 1e15
echo "cg_n_ff_per_um = $&cgn"
alterparam vg=0
alterparam vd=0.855
reset
alter @Vd[acmag] = 1
ac lin 1 1meg 1meg
let cdn = imag(-i(Vd)) / (2 * pi * 1e6) * 1e15
echo "cd_n_ff_per_um = $&cdn"
alterparam vg=1.71
alterparam vd=0.855
reset
alter @Vpg[acmag] = 1
ac lin 1 1meg 1meg
let cgp = imag(-i(Vpg)) / (2 * pi * 1e6) * 1e15 / 2
echo "cg_p_ff_per_um = $&cgp"
alterparam vg=0
alterparam vd=0.855
reset
alter @Vpd[acmag] = 1
ac lin 1 1meg 1meg
let cdp = imag(-i(Vpd)) / (2 * pi * 1e6) * 1e15 / 2
echo "cd_p_ff_per_um = $&cdp"
.endc
.end
