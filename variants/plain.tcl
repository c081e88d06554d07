# plain topology
# VCTRL connects nothing here; the port keeps one pin-out for every variant,
# so that one set of benches serves them all.
ports {VDD VSS EN VCTRL OUT}
devices {
    s1_p     {kind pfet d a        g ring     s VDD    b VDD}
    s1_n     {kind nfet d a        g ring     s s1_bot b VSS}
    s1_foot  {kind nfet d s1_bot   g EN       s VSS    b VSS}
    reset    {kind pfet d a        g EN       s VDD    b VDD}
    s2_p     {kind pfet d b        g a        s VDD    b VDD}
    s2_n     {kind nfet d b        g a        s VSS    b VSS}
    s3_p     {kind pfet d ring     g b        s VDD    b VDD}
    s3_n     {kind nfet d ring     g b        s VSS    b VSS}
    buf1_p   {kind pfet d buf      g ring     s VDD    b VDD}
    buf1_n   {kind nfet d buf      g ring     s VSS    b VSS}
    buf2_p   {kind pfet d OUT      g buf      s VDD    b VDD}
    buf2_n   {kind nfet d OUT      g buf      s VSS    b VSS}
}

# Ring stages by the node each drives
stages {
    a    {in ring up s1_p down {s1_n s1_foot}}
    b    {in a    up s2_p down s2_n}
    ring {in b    up s3_p down s3_n}
}

# Output buffer by the node each stage drives
buffer {
    buf {in ring up buf1_p down buf1_n}
    OUT {in buf  up buf2_p down buf2_n}
}

# Lengths
# s2_p and buf1_p see the whole supply with EN low; buf1_p is at 0.18 um
# and s2_p at 0.15 um, as in the inverter_pmos variant.
lengths {
    s1_p 0.15 s1_n 0.15 s1_foot 0.15 reset 0.15
    s2_p 0.15 s2_n 0.15 s3_p 0.15 s3_n 0.15
    buf1_p 0.18 buf1_n 0.15 buf2_p 0.15 buf2_n 0.15
}

# Devices that no equation sets
fixed {
    reset {w 0.5 nf 1}
}
