* Stand-in cells for the pump bench: an ideal pump with UP and DN swapped
* UP draws and DN adds 1 uA per volt of its input, so each step of the
* bench is -3.6 mV.
.subckt charge_pump VDD VSS UP DN VCTRL
Gup VCTRL VSS UP VSS 1u
Gdn VSS VCTRL DN VSS 1u
Chold VCTRL VSS 1p
.ends
.subckt uwb_ring VDD VSS EN VCTRL OUT
Rpin VCTRL VSS 1e12
Rout OUT VDD 1k
.ends
