* Receive lane top
.subckt lane padp padn iref rst rstb code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+ boost0 boost1 trim0 trim1 trim2 trim3 trim4 wck qa0 qa1 qa2 qa3 qa4 qa5 qa6 qa7 qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7
+ qe0 qe1 qe2 qe3 qe4 qe5 qe6 qe7 rep_div
+ vdd_bias vdd_ctle1 vdd_ctle2 vdd_c2c vdd_generator vdd_ring vdd_clock vdd_sampler vdd_demux vdd_divider
+ vdd_replica vss
+ params: wire_cap=0.15f clock_wire_cap=0.15f

* block group supplies
* Each block group has its own supply port, so that the lane bench can feed it from its own
* source and read its current. Decks that do not read them tie every port to vdd.

* input and bias
xpad padp padn vss rx_pad
xterm padp padn vss rx_term
xbias iref nctle idac_in vdd_bias vss ibias
xdac code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 idac_in vbn vbp vdd_bias vss idac
xctle padp padn c1p c1n nctle boost0 boost1 vdd_ctle1 vss ctle wire_cap={wire_cap}
xctle2 c1p c1n dp dn nctle boost0 boost1 vdd_ctle2 vss ctle2 wire_cap={wire_cap}

* samplers and word path
xsa dp dn ck0 sa sab vdd_sampler vss sampler wire_cap={clock_wire_cap}
xsb dp dn ck180 sb sbb vdd_sampler vss sampler wire_cap={clock_wire_cap}
xse dp dn ck90 se seb vdd_sampler vss sampler wire_cap={clock_wire_cap}
xdma sa ck0 wck qa0 qa1 qa2 qa3 qa4 qa5 qa6 qa7 vdd_demux vss demux wire_cap={wire_cap}
xdmb sb ck0 wck qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 vdd_demux vss demux wire_cap={wire_cap}
xdme se ck0 wck qe0 qe1 qe2 qe3 qe4 qe5 qe6 qe7 vdd_demux vss demux wire_cap={wire_cap}
xdiv ck180 ck0 wck wckb rstb vdd_divider vss div8 wire_cap={wire_cap}

* clock recovery
xc2c dp dn d db vbn vdd_c2c vss cml2cmos wire_cap={wire_cap}
xgen d db vbn vbp trim0 trim1 trim2 trim3 trim4 hps hpsb hpl hplb vdd_generator vss hpsg wire_cap={clock_wire_cap}
xmo hps hpsb hpl hplb vbn vbp rst ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd_ring vss mo wire_cap={clock_wire_cap}
xck ph0 ph4 ph2 ph6 ck0 ck180 ck90 vbn vbp vdd_clock vss clkbuf wire_cap={wire_cap}

* replica ring with the main ring's clock-pin loads
xrep vbn vbp rst rstb rep_div vdd_replica vss replica wire_cap={wire_cap} clock_wire_cap={clock_wire_cap}

* top-level wire load
Cw_c1p c1p vss {wire_cap*cap_scale}
Cw_c1n c1n vss {wire_cap*cap_scale}
Cw_dp dp vss {wire_cap*cap_scale}
Cw_dn dn vss {wire_cap*cap_scale}
Cw_nctle nctle vss {wire_cap*cap_scale}
Cw_idac_in idac_in vss {wire_cap*cap_scale}
Cw_vbn vbn vss {wire_cap*cap_scale}
Cw_vbp vbp vss {wire_cap*cap_scale}
Cw_sa sa vss {wire_cap*cap_scale}
Cw_sab sab vss {wire_cap*cap_scale}
Cw_sb sb vss {wire_cap*cap_scale}
Cw_sbb sbb vss {wire_cap*cap_scale}
Cw_se se vss {wire_cap*cap_scale}
Cw_seb seb vss {wire_cap*cap_scale}
Cw_ck0 ck0 vss {wire_cap*cap_scale}
Cw_ck180 ck180 vss {wire_cap*cap_scale}
Cw_ck90 ck90 vss {wire_cap*cap_scale}
Cw_wckb wckb vss {wire_cap*cap_scale}
Cw_d d vss {wire_cap*cap_scale}
Cw_db db vss {wire_cap*cap_scale}
Cw_hps hps vss {clock_wire_cap*cap_scale}
Cw_hpsb hpsb vss {clock_wire_cap*cap_scale}
Cw_hpl hpl vss {clock_wire_cap*cap_scale}
Cw_hplb hplb vss {clock_wire_cap*cap_scale}
.ends lane

* Replica ring with the main ring's clock-pin loads
.subckt replica vbn vbp rst rstb div vdd vss params: wire_cap=0.15f clock_wire_cap=0.15f

* select lines held idle by the generator's drivers
xgen vbn vbp hps hpsb hpl hplb vdd vss hpsg_drivers wire_cap={clock_wire_cap}
xmo hps hpsb hpl hplb vbn vbp rst ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss mo wire_cap={clock_wire_cap}
xck ph0 ph4 ph2 ph6 ck0 ck180 ck90 vbn vbp vdd vss clkbuf wire_cap={wire_cap}

* sampler and demux clock pins, and the divider
xsa ck0 vdd vss sampler_clock wire_cap={clock_wire_cap}
xsb ck180 vdd vss sampler_clock wire_cap={clock_wire_cap}
xse ck90 vdd vss sampler_clock wire_cap={clock_wire_cap}
xdma ck0 div vdd vss demux_clock wire_cap={wire_cap}
xdmb ck0 div vdd vss demux_clock wire_cap={wire_cap}
xdme ck0 div vdd vss demux_clock wire_cap={wire_cap}
xdiv ck180 ck0 div divb rstb vdd vss div8 wire_cap={wire_cap}

* wire load
Cw_hps hps vss {clock_wire_cap*cap_scale}
Cw_hpsb hpsb vss {clock_wire_cap*cap_scale}
Cw_hpl hpl vss {clock_wire_cap*cap_scale}
Cw_hplb hplb vss {clock_wire_cap*cap_scale}
Cw_ck0 ck0 vss {wire_cap*cap_scale}
Cw_ck180 ck180 vss {wire_cap*cap_scale}
Cw_ck90 ck90 vss {wire_cap*cap_scale}
Cw_divb divb vss {wire_cap*cap_scale}
.ends replica
