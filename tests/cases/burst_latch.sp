* Stand-in block that holds the ring phase at which EN falls
.subckt uwb_ring VDD VSS EN VCTRL OUT
Bwave_a wave_a VSS V = 0.9 + 0.8 * cos(2 * pi * 4e9 * time + 2 * pi / 3)
Bwave_b wave_b VSS V = 0.9 + 0.8 * cos(2 * pi * 4e9 * time - 2 * pi / 3)
Bwave_ring wave_ring VSS V = 0.9 + 0.8 * cos(2 * pi * 4e9 * time)
Sa wave_a a EN VSS hold
Sb wave_b b EN VSS hold
Sring wave_ring ring EN VSS hold
Sout wave_ring OUT EN VSS hold
Ca a VSS 100f
Cb b VSS 100f
Cring ring VSS 100f
.model hold sw vt=0.9 vh=0.1 ron=10 roff=1e12
.ends
