* pll_core: reference to divider loop, leaf blocks from circuits/

.subckt pll_core vdd vss ref en ring_en div_rst hold force1 force0 gear boost
+ band2 band1 band0 code5 code4 code3 code2 code1 code0 modulus4 modulus3 modulus2 modulus1 modulus0
+ vctrl nbias idl_ref p3 p2 p1 p0 n3 n2 n1 n0 div

xbias vdd vss en nbias nring icp_ref idl_ref vcal_lo vcal_mid vcal_hi bias
xpfd vdd vss ref div div_rst up upb dn dnb pfd
xcp vdd vss up upb dn dnb code5 code4 code3 code2 code1 code0 boost icp_ref vcp cp
xhold vdd vss vcp vctrl hold force1 force0 vcal_lo vcal_mid vcal_hi hold
xlpf vctrl gear vss lpf
xring vdd vss ring_en vctrl band2 band1 band0 nring p3 p2 p1 p0 n3 n2 n1 n0 ring
xmmd vdd vss p0 modulus4 modulus3 modulus2 modulus1 modulus0 div_rst div mmd

.ends
