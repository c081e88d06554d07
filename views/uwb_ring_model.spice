* uwb_ring as its Verilog-A model
* Load the compiled model first: pre_osdi uwb_ring.osdi (make model writes
* build/model/uwb_ring.osdi).
.subckt uwb_ring VDD VSS EN VCTRL OUT
Nmodel VDD VSS EN VCTRL OUT uwb_ring_va
.ends uwb_ring
.model uwb_ring_va uwb_ring
