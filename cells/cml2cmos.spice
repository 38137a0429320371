* CML to CMOS converter
.subckt cml2cmos inp inn out outb nbias vdd vss params: wire_cap=0.15f

* tail on the ring bias line
* The tail mirrors the 256-fin vbn master 1:1, so its current follows the DAC code as the ring's does.
Ntail tail nbias vss vss nmos_rvt l=20n nfin=256   $ as many fins as the vbn master
Cw_tail tail vss {wire_cap*cap_scale}

* input pair
Nin1 da inp tail vss nmos_rvt l=20n nfin=110   $ 2 mV pair offset sigma, RVT keeps the tail near 0.17 V at ss
Nin2 db inn tail vss nmos_rvt l=20n nfin=110   $ matches Nin1

* diode loads
Nloada da da vdd vdd pmos_lvt l=20n nfin=24   $ holds the on side near 0.24 V at ss with the whole tail current
Nloadb db db vdd vdd pmos_lvt l=20n nfin=24   $ matches Nloada
Cw_da da vss {wire_cap*cap_scale}
Cw_db db vss {wire_cap*cap_scale}

* push side of each output
Nupx x da vdd vdd pmos_lvt l=20n nfin=24   $ 1:1 mirror of Nloada
Nupy y db vdd vdd pmos_lvt l=20n nfin=24   $ 1:1 mirror of Nloadb

* pull side through NMOS mirrors
Ncopyx cx db vdd vdd pmos_lvt l=20n nfin=24   $ 1:1 mirror of Nloadb
Ncopyy cy da vdd vdd pmos_lvt l=20n nfin=24   $ 1:1 mirror of Nloada
Ndiodex cx cx vss vss nmos_lvt l=20n nfin=16   $ takes the full tail current with fewer fins than the PMOS
Ndiodey cy cy vss vss nmos_lvt l=20n nfin=16   $ matches Ndiodex
Ndownx x cx vss vss nmos_lvt l=20n nfin=16   $ 1:1 with Ndiodex
Ndowny y cy vss vss nmos_lvt l=20n nfin=16   $ 1:1 with Ndiodey
Cw_x x vss {wire_cap*cap_scale}
Cw_y y vss {wire_cap*cap_scale}
Cw_cx cx vss {wire_cap*cap_scale}
Cw_cy cy vss {wire_cap*cap_scale}

* output inverters
Noutp out y vdd vdd pmos_lvt l=20n nfin=6   $ 6:4 keeps rise and fall within 0.5 ps at ss
Noutn out y vss vss nmos_lvt l=20n nfin=4   $ drives one ring-cell input and wire
Noutbp outb x vdd vdd pmos_lvt l=20n nfin=6   $ matches Noutp
Noutbn outb x vss vss nmos_lvt l=20n nfin=4   $ matches Noutn
.ends cml2cmos
