* Stand-in cells for the pump bench: an ideal pump of 2 uA/V on 1 pF
* UP adds and DN draws 2 uA per volt of its input, so a 2 ns pulse at
* 1.8 V moves the hold node by 3.6 uA * 2 ns / 1 pF = 7.2 mV.
.subckt charge_pump VDD VSS UP DN VCTRL
Gup VSS VCTRL UP VSS 2u
Gdn VCTRL VSS DN VSS 2u
Chold VCTRL VSS 1p
.ends
.subckt uwb_ring VDD VSS EN VCTRL OUT
Rpin VCTRL VSS 1e12
Rout OUT VDD 1k
.ends
