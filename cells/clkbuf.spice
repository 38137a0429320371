* Starved clock buffer
.subckt clkbuf in inb out outb vbn vbp vdd vss params: wire_cap=0.15f

* Last-stage switch fins
* outb is sized so that ck0 and ck180 follow their ring phases by the same delay with the lane's
* loads (26 fins left ck180 5 ps late at every corner). Each header and footer is four times its switch.
.param out_fins=56 outb_fins=44

* First stage, a ring cell for a light load on the phase
X1o inb o1 vbn vbp vdd vss starved_inv wire_cap={wire_cap}
X1b in b1 vbn vbp vdd vss starved_inv wire_cap={wire_cap}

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

* Keeper on the second stage
* It pulls the two lines to cross together, which evens out their unequal last loads.
Nmp_k_head k_p vbp vdd vdd pmos_rvt l=20n nfin=16   $ a quarter of a second-stage cell
Nmp_ka o2 b2 k_p vdd pmos_rvt l=20n nfin=4   $ keeper pair
Nmp_kb b2 o2 k_p vdd pmos_rvt l=20n nfin=4   $ keeper pair
Nmn_ka o2 b2 k_n vss nmos_rvt l=20n nfin=4   $ keeper pair
Nmn_kb b2 o2 k_n vss nmos_rvt l=20n nfin=4   $ keeper pair
Nmn_k_foot k_n vbn vss vss nmos_rvt l=20n nfin=16   $ a quarter of a second-stage cell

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
.ends clkbuf
