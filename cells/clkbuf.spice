* Starved clock buffer
.subckt clkbuf in inb inq inqb out outb outq vbn vbp vdd vss params: wire_cap=0.15f

* Last-stage switch fins
* outb is sized so that ck0 and ck180 follow their ring phases by the same delay with the lane's
* loads (26 fins left ck180 5 ps late at every corner). Each header and footer is four times its switch.
.param out_fins=56 outb_fins=44
* outq drives one sampler clock pin. At 46 fins ck90 lies 0.484, 0.507 and 0.527 UI after ck0 at ss, tt and ff, which
* favours ss, where the doubled wire loads leave the least centring margin (42 fins gave 0.475 and 0.518). The ck90 line
* and its dummy complement copy the ck0 and ck180 lines, so ph2 and ph6 see the same load as ph0 and ph4.
.param outq_fins=46

* First stage, a ring cell for a light load on the phase
X1o inb o1 vbn vbp vdd vss starved_inv wire_cap={wire_cap}
X1b in b1 vbn vbp vdd vss starved_inv wire_cap={wire_cap}
X1q inqb q1 vbn vbp vdd vss starved_inv wire_cap={wire_cap}
X1qb inq qb1 vbn vbp vdd vss starved_inv wire_cap={wire_cap}

* Second stage, ck0 line
Nmp_o2_head o2_p vbp vdd vdd pmos_rvt l=20n nfin=96   $ four times its switch
Nmp_o2 o2 o1 o2_p vdd pmos_rvt l=20n nfin=24   $ fanout of two from the ring cell
Nmn_o2 o2 o1 o2_n vss nmos_rvt l=20n nfin=24   $ fanout of two from the ring cell
Nmn_o2_foot o2_n vbn vss vss nmos_rvt l=20n nfin=96   $ four times its switch

* Second stage, ck180 line
Nmp_b2_head b2_p vbp vdd vdd pmos_rvt l=20n nfin=96   $ as the ck0 line, so the two first stages see one load
Nmp_b2 b2 b1 b2_p vdd pmos_rvt l=20n nfin=24   $ as the ck0 line
Nmn_b2 b2 b1 b2_n vss nmos_rvt l=20n nfin=24   $ as the ck0 line
Nmn_b2_foot b2_n vbn vss vss nmos_rvt l=20n nfin=96   $ as the ck0 line

* Second stage, ck90 line
Nmp_q2_head q2_p vbp vdd vdd pmos_rvt l=20n nfin=96   $ as the ck0 line
Nmp_q2 q2 q1 q2_p vdd pmos_rvt l=20n nfin=24   $ as the ck0 line
Nmn_q2 q2 q1 q2_n vss nmos_rvt l=20n nfin=24   $ as the ck0 line
Nmn_q2_foot q2_n vbn vss vss nmos_rvt l=20n nfin=96   $ as the ck0 line

* Second stage, dummy complement of the ck90 line
Nmp_qb2_head qb2_p vbp vdd vdd pmos_rvt l=20n nfin=96   $ as the ck0 line
Nmp_qb2 qb2 qb1 qb2_p vdd pmos_rvt l=20n nfin=24   $ as the ck0 line
Nmn_qb2 qb2 qb1 qb2_n vss nmos_rvt l=20n nfin=24   $ as the ck0 line
Nmn_qb2_foot qb2_n vbn vss vss nmos_rvt l=20n nfin=96   $ as the ck0 line

* Keeper on the second stage
* It pulls the two lines to cross together, which evens out their unequal last loads.
Nmp_k_head k_p vbp vdd vdd pmos_rvt l=20n nfin=16   $ a quarter of a second-stage cell
Nmp_ka o2 b2 k_p vdd pmos_rvt l=20n nfin=4   $ keeper pair
Nmp_kb b2 o2 k_p vdd pmos_rvt l=20n nfin=4   $ keeper pair
Nmn_ka o2 b2 k_n vss nmos_rvt l=20n nfin=4   $ keeper pair
Nmn_kb b2 o2 k_n vss nmos_rvt l=20n nfin=4   $ keeper pair
Nmn_k_foot k_n vbn vss vss nmos_rvt l=20n nfin=16   $ a quarter of a second-stage cell

* Keeper on the quadrature second stage
Nmp_qk_head qk_p vbp vdd vdd pmos_rvt l=20n nfin=16   $ as the ck0 and ck180 keeper
Nmp_qka q2 qb2 qk_p vdd pmos_rvt l=20n nfin=4   $ keeper pair
Nmp_qkb qb2 q2 qk_p vdd pmos_rvt l=20n nfin=4   $ keeper pair
Nmn_qka q2 qb2 qk_n vss nmos_rvt l=20n nfin=4   $ keeper pair
Nmn_qkb qb2 q2 qk_n vss nmos_rvt l=20n nfin=4   $ keeper pair
Nmn_qk_foot qk_n vbn vss vss nmos_rvt l=20n nfin=16   $ as the ck0 and ck180 keeper

* Last stage, ck0
Nmp_o3_head o3_p vbp vdd vdd pmos_rvt l=20n nfin={4*out_fins}   $ sets the edge into 10 fF
Nmp_o3 out o2 o3_p vdd pmos_rvt l=20n nfin={out_fins}   $ switch
Nmn_o3 out o2 o3_n vss nmos_rvt l=20n nfin={out_fins}   $ switch
Nmn_o3_foot o3_n vbn vss vss nmos_rvt l=20n nfin={4*out_fins}   $ sets the edge into 10 fF

* Last stage, ck180
Nmp_b3_head b3_p vbp vdd vdd pmos_rvt l=20n nfin={4*outb_fins}   $ sets the edge into 4 fF
Nmp_b3 outb b2 b3_p vdd pmos_rvt l=20n nfin={outb_fins}   $ switch
Nmn_b3 outb b2 b3_n vss nmos_rvt l=20n nfin={outb_fins}   $ switch
Nmn_b3_foot b3_n vbn vss vss nmos_rvt l=20n nfin={4*outb_fins}   $ sets the edge into 4 fF

* Spare stage on the ck180 side so both second stages see the same load
Nmp_bd_head bd_p vbp vdd vdd pmos_rvt l=20n nfin={4*(out_fins-outb_fins)}   $ as a last stage
Nmp_bd bd b2 bd_p vdd pmos_rvt l=20n nfin={out_fins-outb_fins}   $ makes up the ck0 switch fins
Nmn_bd bd b2 bd_n vss nmos_rvt l=20n nfin={out_fins-outb_fins}   $ makes up the ck0 switch fins
Nmn_bd_foot bd_n vbn vss vss nmos_rvt l=20n nfin={4*(out_fins-outb_fins)}   $ as a last stage

* Last stage, ck90
Nmp_q3_head q3_p vbp vdd vdd pmos_rvt l=20n nfin={4*outq_fins}   $ sets the edge into one sampler pin
Nmp_q3 outq q2 q3_p vdd pmos_rvt l=20n nfin={outq_fins}   $ switch
Nmn_q3 outq q2 q3_n vss nmos_rvt l=20n nfin={outq_fins}   $ switch
Nmn_q3_foot q3_n vbn vss vss nmos_rvt l=20n nfin={4*outq_fins}   $ sets the edge into one sampler pin

* Spare last stage on the dummy line, so both quadrature second stages see the same load
Nmp_qd_head qd_p vbp vdd vdd pmos_rvt l=20n nfin={4*outq_fins}   $ as the ck90 last stage
Nmp_qd qd qb2 qd_p vdd pmos_rvt l=20n nfin={outq_fins}   $ as the ck90 switch
Nmn_qd qd qb2 qd_n vss nmos_rvt l=20n nfin={outq_fins}   $ as the ck90 switch
Nmn_qd_foot qd_n vbn vss vss nmos_rvt l=20n nfin={4*outq_fins}   $ as the ck90 last stage

* Local wires
Cw_o1 o1 vss {wire_cap*cap_scale}
Cw_b1 b1 vss {wire_cap*cap_scale}
Cw_o2 o2 vss {wire_cap*cap_scale}
Cw_b2 b2 vss {wire_cap*cap_scale}
Cw_o2_p o2_p vss {wire_cap*cap_scale}
Cw_o2_n o2_n vss {wire_cap*cap_scale}
Cw_b2_p b2_p vss {wire_cap*cap_scale}
Cw_b2_n b2_n vss {wire_cap*cap_scale}
Cw_k_p k_p vss {wire_cap*cap_scale}
Cw_k_n k_n vss {wire_cap*cap_scale}
Cw_o3_p o3_p vss {wire_cap*cap_scale}
Cw_o3_n o3_n vss {wire_cap*cap_scale}
Cw_b3_p b3_p vss {wire_cap*cap_scale}
Cw_b3_n b3_n vss {wire_cap*cap_scale}
Cw_bd bd vss {wire_cap*cap_scale}
Cw_bd_p bd_p vss {wire_cap*cap_scale}
Cw_bd_n bd_n vss {wire_cap*cap_scale}
Cw_q1 q1 vss {wire_cap*cap_scale}
Cw_qb1 qb1 vss {wire_cap*cap_scale}
Cw_q2 q2 vss {wire_cap*cap_scale}
Cw_qb2 qb2 vss {wire_cap*cap_scale}
Cw_q2_p q2_p vss {wire_cap*cap_scale}
Cw_q2_n q2_n vss {wire_cap*cap_scale}
Cw_qb2_p qb2_p vss {wire_cap*cap_scale}
Cw_qb2_n qb2_n vss {wire_cap*cap_scale}
Cw_qk_p qk_p vss {wire_cap*cap_scale}
Cw_qk_n qk_n vss {wire_cap*cap_scale}
Cw_q3_p q3_p vss {wire_cap*cap_scale}
Cw_q3_n q3_n vss {wire_cap*cap_scale}
Cw_qd qd vss {wire_cap*cap_scale}
Cw_qd_p qd_p vss {wire_cap*cap_scale}
Cw_qd_n qd_n vss {wire_cap*cap_scale}
.ends clkbuf
