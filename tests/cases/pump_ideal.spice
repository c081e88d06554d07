* Stand-in cells for the pump bench: an ideal pump of 1 uA/V on 1 pF
* UP adds and DN draws 1 uA per volt of its input, so a 2 ns pulse at
* 1.8 V moves the hold node by 1.8 uA * 2 ns / 1 pF = 3.6 mV.
.subckt charge_pump VDD VSS UP DN VCTRL
Gup VSS VCTRL UP VSS 1u
Gdn VCTRL VSS DN VSS 1u
Chold VCTRL VSS 1p
.ends
.subckt uwb_ring VDD VSS EN VCTRL OUT
Rpin VCTRL VSS 1e12
Rout OUT VDD 1k
.ends
