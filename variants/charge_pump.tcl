# charge_pump topology
# The tuning charge pump of the ring: UP charges the hold node from a PMOS
# source, DN discharges it into an NMOS source, and the hold node is VCTRL.
# Each switch sits between its source and the supply rail (source switching),
# not between the source and the hold node. Between pulses the hold node then
# sees only the sources' drains: the switch's channel charge and its leakage
# land on the node between switch and source, and the biased source passes
# only what leaks through the open switch, which is drawn at L = 1 um to keep
# that under a few pA at ff 85 C. The price is that the source keeps pulling
# for a moment after its switch opens, until that inner node has moved; this
# adds to each step and is part of what the pump bench measures.
block pump
ports {VDD VSS UP DN VCTRL}
devices {
    bias_r   {kind res  p VDD    n nbias  b VSS}
    ref_n    {kind nfet d nbias  g nbias  s ref_ns b VSS}
    ref_nsw  {kind nfet d ref_ns g VDD    s VSS    b VSS}
    mir_n    {kind nfet d pbias  g nbias  s mir_ns b VSS}
    mir_nsw  {kind nfet d mir_ns g VDD    s VSS    b VSS}
    ref_p    {kind pfet d pbias  g pbias  s ref_ps b VDD}
    ref_psw  {kind pfet d ref_ps g VSS    s VDD    b VDD}
    inv_p    {kind pfet d upb    g UP     s VDD    b VDD}
    inv_n    {kind nfet d upb    g UP     s VSS    b VSS}
    up_sw    {kind pfet d up_s   g upb    s VDD    b VDD}
    up_src   {kind pfet d VCTRL  g pbias  s up_s   b VDD}
    dn_src   {kind nfet d VCTRL  g nbias  s dn_s   b VSS}
    dn_sw    {kind nfet d dn_s   g DN     s VSS    b VSS}
    hold     {kind mim  c0 VCTRL c1 VSS}
}

# Roles the sizing equations read
# The reference branches copy each source and its switch ratio times, the
# switch copies always on, so each source runs at the reference current over
# the ratio with its switch's drop matched.
roles {
    bias bias_r hold hold
    down_source dn_src down_switch dn_sw up_source up_src up_switch up_sw
    copies {ref_n dn_src ref_nsw dn_sw mir_n dn_src mir_nsw dn_sw ref_p up_src ref_psw up_sw}
}
ratio 4

# Lengths
# Sources and switches at 1 um: output resistance for equal steps over the
# hold range, and low leakage of the open switches.
lengths {
    ref_n 1 ref_nsw 1 mir_n 1 mir_nsw 1 ref_p 1 ref_psw 1
    inv_p 0.15 inv_n 0.15 up_sw 1 up_src 1 dn_src 1 dn_sw 1
}

# Devices that no equation sets
# The references copy the sources and their switches; the bias resistor and
# the hold capacitor are sized.
fixed {
    inv_p {w 0.84 nf 1} inv_n {w 0.42 nf 1}
    up_sw {w 1.0 nf 1} dn_sw {w 0.5 nf 1}
    up_src {w 2.0 nf 1} dn_src {w 1.0 nf 1}
}
