* Source-degenerated CML equalizer
.subckt ctle inp inn outp outn nbias boost0 boost1 vdd vss params: wire_cap=0.15f

* loads
Rloadp vdd outn {300*res_scale}
Rloadn vdd outp {300*res_scale}

* input pair
Nin1 outn inp srcp vss nmos_slvt l=20n nfin=160   $ SLVT at 4 uA a fin keeps Vgs near 0.26 V at ss
Nin2 outp inn srcn vss nmos_slvt l=20n nfin=160   $ matches Nin1

* split tails
Ntail1 srcp nbias vss vss nmos_rvt l=20n nfin=120   $ 1.875 times the 64-fin master in ibias
Ntail2 srcn nbias vss vss nmos_rvt l=20n nfin=120   $ matches Ntail1

* degeneration, zero near 0.95 GHz
Rdeg srcp srcn {600*res_scale}
Cdeg srcp srcn {280f*cap_scale}

Cw_srcp srcp vss {wire_cap*cap_scale}
Cw_srcn srcn vss {wire_cap*cap_scale}
.ends ctle
