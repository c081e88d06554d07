* uwb_ring model f0 at one VCTRL
* The test puts a title and .param vc=VCTRL above this text, and dut.spice
* (the model's wrapper) and uwb_ring.osdi in the run folder. EN rises at
* 100 ps and stays high; f0 is taken over rises 3 to 7 of OUT.
.include dut.spice
.param vdd=1.8
Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en 0 pwl(0 0 100p 0 120p {vdd})
Vc vctrl 0 {vc}
Xdut vdd vss en vctrl out uwb_ring
Cload out 0 100f

.control
pre_osdi uwb_ring.osdi
tran 2p 6n 0 2p
meas tran third when v(out)=0.9 rise=3
meas tran seventh when v(out)=0.9 rise=7
let f0 = 4 / (seventh - third) / 1e9
echo "model f0 $&f0 GHz"
.endc
.end
