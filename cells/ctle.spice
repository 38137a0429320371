* CTLE stage 1, zero near 1 GHz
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

* boost segments
* Each segment goes from a source to ground, so it adds half its value across the pair.
* Together they move the zero to 0.85 GHz for the loss at 4 GHz of the longer traces.
Cseg0p srcp seg0p {20f*cap_scale}
Cseg0n srcn seg0n {20f*cap_scale}
Nsw0p seg0p boost0 vss vss nmos_rvt l=20n nfin=4   $ about 1.5 kohm on at tt, so the segment acts up to about 5 GHz
Nsw0n seg0n boost0 vss vss nmos_rvt l=20n nfin=4   $ matches Nsw0p
Cseg1p srcp seg1p {40f*cap_scale}
Cseg1n srcn seg1n {40f*cap_scale}
Nsw1p seg1p boost1 vss vss nmos_rvt l=20n nfin=6   $ about 1 kohm on at tt, so the segment acts up to about 4 GHz
Nsw1n seg1n boost1 vss vss nmos_rvt l=20n nfin=6   $ matches Nsw1p

Cw_seg0p seg0p vss {wire_cap*cap_scale}
Cw_seg0n seg0n vss {wire_cap*cap_scale}
Cw_seg1p seg1p vss {wire_cap*cap_scale}
Cw_seg1n seg1n vss {wire_cap*cap_scale}
.ends ctle
