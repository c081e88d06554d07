# inverter_pmos topology
ports {VDD VSS EN VCTRL OUT}
devices {
    dly1_p   {kind pfet d dly1     g EN       s VDD    b VDD}
    dly1_n   {kind nfet d dly1     g EN       s VSS    b VSS}
    dly2_p   {kind pfet d dly2     g dly1     s VDD    b VDD}
    dly2_n   {kind nfet d dly2     g dly1     s VSS    b VSS}
    dly3_p   {kind pfet d en_dly_b g dly2     s VDD    b VDD}
    dly3_n   {kind nfet d en_dly_b g dly2     s VSS    b VSS}
    dly4_p   {kind pfet d en_dly   g en_dly_b s VDD    b VDD}
    dly4_n   {kind nfet d en_dly   g en_dly_b s VSS    b VSS}
    s1_p     {kind pfet d a        g ring     s VDD    b VDD}
    s1_n     {kind nfet d a        g ring     s s1_bot b VSS}
    s1_foot  {kind nfet d s1_bot   g EN       s VSS    b VSS}
    reset    {kind pfet d a        g EN       s VDD    b VDD}
    s2_p     {kind pfet d b        g a        s VDD    b VDD}
    s2_n     {kind nfet d b        g a        s VSS    b VSS}
    s3_p     {kind pfet d ring     g b        s VDD    b VDD}
    s3_n     {kind nfet d ring     g b        s VSS    b VSS}
    fb1      {kind pfet d f1       g VCTRL    s ring   b VDD}
    sw1_n    {kind nfet d a        g en_dly   s f1     b VSS}
    sw1_p    {kind pfet d a        g en_dly_b s f1     b VDD}
    fb2      {kind pfet d f2       g VCTRL    s a      b VDD}
    sw2_n    {kind nfet d b        g en_dly   s f2     b VSS}
    sw2_p    {kind pfet d b        g en_dly_b s f2     b VDD}
    fb3      {kind pfet d f3       g VCTRL    s b      b VDD}
    sw3_n    {kind nfet d ring     g en_dly   s f3     b VSS}
    sw3_p    {kind pfet d ring     g en_dly_b s f3     b VDD}
    buf1_p   {kind pfet d buf      g ring     s VDD    b VDD}
    buf1_n   {kind nfet d buf      g ring     s VSS    b VSS}
    buf2_p   {kind pfet d buf2     g buf      s VDD    b VDD}
    buf2_n   {kind nfet d buf2     g buf      s VSS    b VSS}
    buf3_p   {kind pfet d buf3     g buf2     s VDD    b VDD}
    buf3_n   {kind nfet d buf3     g buf2     s VSS    b VSS}
    buf4_p   {kind pfet d OUT      g buf3     s VDD    b VDD}
    buf4_n   {kind nfet d OUT      g buf3     s VSS    b VSS}
}

# Ring stages by the node each drives
stages {
    a    {in ring up s1_p down {s1_n s1_foot}}
    b    {in a    up s2_p down s2_n}
    ring {in b    up s3_p down s3_n}
}

# Feedback path into each ring node: element, switch PMOS, switch NMOS
feedback {
    a    {fb1 sw1_p sw1_n}
    b    {fb2 sw2_p sw2_n}
    ring {fb3 sw3_p sw3_n}
}

# Output buffer by the node each stage drives
# Four stages taper from a small load on ring up to the 100 fF on OUT. An
# even count keeps OUT high with EN low, as the first-crossing bench needs.
buffer {
    buf  {in ring up buf1_p down buf1_n}
    buf2 {in buf  up buf2_p down buf2_n}
    buf3 {in buf2 up buf3_p down buf3_n}
    OUT  {in buf3 up buf4_p down buf4_n}
}

# Buffer stage 1's input over the rest of the ring node's capacitance
# ring carries stage 1 and a feedback path as well, so the buffer takes a
# fifth of its load and tapers up to the output stage (perf/buffer_taper.tcl).
buffer_input 0.2

# Lengths
# PMOS that see the whole supply with EN low are at 0.18 um, except s2_p
# and buf1_p, which are at 0.15 um for speed at ss and cost off current at
# ff 85 C. With EN low buf and buf3 are low, so buf1_p and buf3_p see the
# supply. buf1_p starts the first edge of OUT: at 0.18 um the first crossing
# at ss on the hrhc wiring was 0.491 ns against 0.475 ns at 0.15 um
# (perf/trials/buffer_stage1_long.patch).
lengths {
    dly1_p 0.18 dly1_n 0.15 dly2_p 0.18 dly2_n 0.15
    dly3_p 0.18 dly3_n 0.15 dly4_p 0.18 dly4_n 0.15
    s1_p 0.15 s1_n 0.15 s1_foot 0.15 reset 0.15
    s2_p 0.15 s2_n 0.15 s3_p 0.15 s3_n 0.15
    fb1 0.18 sw1_n 0.15 sw1_p 0.18
    fb2 0.18 sw2_n 0.15 sw2_p 0.18
    fb3 0.18 sw3_n 0.15 sw3_p 0.18
    buf1_p 0.15 buf1_n 0.15 buf2_p 0.15 buf2_n 0.15
    buf3_p 0.18 buf3_n 0.15 buf4_p 0.15 buf4_n 0.15
}

# Devices that no equation sets
fixed {
    dly1_p {w 0.42 nf 1} dly1_n {w 0.42 nf 1}
    dly2_p {w 0.42 nf 1} dly2_n {w 0.42 nf 1}
    dly3_p {w 4.0 nf 2}  dly3_n {w 2.0 nf 1}
    dly4_p {w 1.0 nf 1}  dly4_n {w 0.5 nf 1}
    reset  {w 0.5 nf 1}
    sw1_n  {w 0.5 nf 1}  sw2_n  {w 0.5 nf 1}  sw3_n {w 0.5 nf 1}
}
