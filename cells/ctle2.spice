* CTLE stage 2, low zero
.subckt ctle2 inp inn outp outn nbias boost0 boost1 vdd vss params: wire_cap=0.15f

* loads
Rloadp vdd outn {300*res_scale}   $ with the tail current, holds the output common mode of the single stage
Rloadn vdd outp {300*res_scale}

* input pair
Nin1 outn inp srcp vss nmos_slvt l=20n nfin=160   $ same as stage 1, tail near 0.2 V at ss from stage 1's common mode
Nin2 outp inn srcn vss nmos_slvt l=20n nfin=160   $ matches Nin1

* split tails
Ntail1 srcp nbias vss vss nmos_rvt l=20n nfin=114   $ 5 % fewer fins than stage 1 for the same current, because the drain sits higher
Ntail2 srcn nbias vss vss nmos_rvt l=20n nfin=114   $ matches Ntail1

* degeneration
* The outer resistors stay in at every code and the middle one is shunted by the segments, so the
* low-frequency shelf is at most about 4.5 dB. Code 0 shorts the middle one, see below.
Rdegp srcp midp {150*res_scale}
Rdegn srcn midn {150*res_scale}
Rmid midp midn {300*res_scale}
Cdeg srcp srcn {120f*cap_scale}   $ zero near 2.2 GHz, the rise at 4 GHz that stage 1 cannot add at its gain ceiling

* boost segments, zero at 570, 290 and 190 MHz for codes 1, 2 and 3
* Each segment goes from a middle node to ground, so it adds half its value across Rmid.
Cseg0p midp seg0p {1.85p*cap_scale}
Cseg0n midn seg0n {1.85p*cap_scale}
Nsw0p seg0p boost0 vss vss nmos_rvt l=20n nfin=300   $ about 20 ohm on at tt, pole near 4 GHz, far above the shelf
Nsw0n seg0n boost0 vss vss nmos_rvt l=20n nfin=300   $ matches Nsw0p
Cseg1p midp seg1p {3.7p*cap_scale}
Cseg1n midn seg1n {3.7p*cap_scale}
Nsw1p seg1p boost1 vss vss nmos_rvt l=20n nfin=600   $ twice Nsw0p for twice the segment
Nsw1n seg1n boost1 vss vss nmos_rvt l=20n nfin=600   $ matches Nsw1p

* code 0 decode
Nnorp1 norm boost1 vdd vdd pmos_lvt l=20n nfin=2   $ smallest gate, it only holds the switch's gate static
Nnorp0 code0 boost0 norm vdd pmos_lvt l=20n nfin=2   $ matches Nnorp1
Nnorn0 code0 boost0 vss vss nmos_lvt l=20n nfin=2   $ smallest gate, as Nnorp1
Nnorn1 code0 boost1 vss vss nmos_lvt l=20n nfin=2   $ matches Nnorn0

* middle resistor shorted at code 0
* Code 0 needs no shelf, and the 300 ohm cost it 2.4 to 3.0 dB of DC gain and the swing at
* the cml2cmos. Stage 1 and the 2.2 GHz zero still give 9.0 to 10.6 dB of boost for the 8 dB trace.
Nshort midp code0 midn vss nmos_rvt l=20n nfin=192   $ 96 fins left 0.5 dB of the DC gain at ff out

Cw_srcp srcp vss {wire_cap*cap_scale}
Cw_srcn srcn vss {wire_cap*cap_scale}
Cw_midp midp vss {wire_cap*cap_scale}
Cw_midn midn vss {wire_cap*cap_scale}
Cw_seg0p seg0p vss {wire_cap*cap_scale}
Cw_seg0n seg0n vss {wire_cap*cap_scale}
Cw_seg1p seg1p vss {wire_cap*cap_scale}
Cw_seg1n seg1n vss {wire_cap*cap_scale}
Cw_norm norm vss {wire_cap*cap_scale}
Cw_code0 code0 vss {wire_cap*cap_scale}
.ends ctle2
