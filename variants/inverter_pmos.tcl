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
    buf2_p   {kind pfet d OUT      g buf      s VDD    b VDD}
    buf2_n   {kind nfet d OUT      g buf      s VSS    b VSS}
}
