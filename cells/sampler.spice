* StrongARM sampler with SR latch
.subckt sampler inp inn clk q qb vdd vss params: wire_cap=0.15f

* clocked tail
Nntail tail clk vss vss nmos_rvt l=20n nfin=20   $ pulls the tail node down within a few ps of the clock edge

* input pair
Nninp xn inp tail vss nmos_rvt l=20n nfin=28   $ 28 fins a side for 4 mV sigma pair offset
Nninn xp inn tail vss nmos_rvt l=20n nfin=28   $ matched to Nninp

* cross-coupled latch
Nnlatn outn outp xn vss nmos_rvt l=20n nfin=8   $ regeneration gm for 10 mV within 45 ps at ss
Nnlatp outp outn xp vss nmos_rvt l=20n nfin=8   $ matched to Nnlatn
Nplatn outn outp vdd vdd pmos_rvt l=20n nfin=6   $ restores the winning side to the rail
Nplatp outp outn vdd vdd pmos_rvt l=20n nfin=6   $ matched to Nplatn

* precharge
Npresn outn clk vdd vdd pmos_rvt l=20n nfin=4   $ resets the output node well within the low half period
Npresp outp clk vdd vdd pmos_rvt l=20n nfin=4   $ matched to Npresn
Npren xn clk vdd vdd pmos_rvt l=20n nfin=4   $ clears the integration node so no charge carries over
Nprep xp clk vdd vdd pmos_rvt l=20n nfin=4   $ matched to Npren

* NAND SR latch
* Keep each latch input on the grounded device of its NAND stack. On the upper device its gate
* load followed the stored bit, and a 10 mV input at 0.55 V common mode repeated the last decision.
Npq1 q outn vdd vdd pmos_rvt l=20n nfin=3   $ sets q when outn falls
Npq2 q qb vdd vdd pmos_rvt l=20n nfin=3   $ holding pull-up
Nnq1 sq outn vss vss nmos_rvt l=20n nfin=3   $ stack of two near the pull-up strength
Nnq2 q qb sq vss nmos_rvt l=20n nfin=3   $ stack of two near the pull-up strength
Npqb1 qb outp vdd vdd pmos_rvt l=20n nfin=3   $ mirror of Npq1
Npqb2 qb q vdd vdd pmos_rvt l=20n nfin=3   $ mirror of Npq2
Nnqb1 sqb outp vss vss nmos_rvt l=20n nfin=3   $ mirror of Nnq1
Nnqb2 qb q sqb vss nmos_rvt l=20n nfin=3   $ mirror of Nnq2

* wire loads
Cw_tail tail vss {wire_cap*cap_scale}
Cw_xn xn vss {wire_cap*cap_scale}
Cw_xp xp vss {wire_cap*cap_scale}
Cw_outn outn vss {wire_cap*cap_scale}
Cw_outp outp vss {wire_cap*cap_scale}
Cw_sq sq vss {wire_cap*cap_scale}
Cw_sqb sqb vss {wire_cap*cap_scale}
.ends sampler
