* Behavioural CTLE
.subckt ctle inp inn outp outn nbias vdd vss params: wire_cap=0.15f
Ein x vss inp inn 1
Rz x low 1k
Cz low vss 80f
Rz_leak low vss 100Meg
Bshelf y vss v=0.9*(v(low)+2.2*(v(x)-v(low)))
Rp y yp 1k
Cp yp vss 15f
Rp_leak yp vss 100Meg
Bp outp vss v=0.5+0.5*v(yp)
Bn outn vss v=0.5-0.5*v(yp)
.ends ctle
