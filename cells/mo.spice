* Muxed ring oscillator
.subckt mo hps hpsb hps_late hps_lateb vbn vbp rst ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss params: wire_cap=0.15f

* Realignment stage, line a
* The pmos enables are wider than the nmos ones so that the stage rises and falls in the same time.
Nmp_a_head a_p vbp vdd vdd pmos_rvt l=20n nfin=56   $ wider than a ring cell, as six drains load its output
Nmp_a_run a_p_run hps a_p vdd pmos_rvt l=20n nfin=24   $ ring and late branches off while hps is high
Nmp_a_ring_en a_p_ring hps_late a_p_run vdd pmos_rvt l=20n nfin=24   $ ring branch when hps_late is low
Nmp_a_ring ph0 ph3 a_p_ring vdd pmos_rvt l=20n nfin=8   $ ring input, as a ring cell
Nmp_a_late_en a_p_late hps_lateb a_p_run vdd pmos_rvt l=20n nfin=24   $ late branch when hps_late is high
Nmp_a_late ph0 ph2 a_p_late vdd pmos_rvt l=20n nfin=8   $ second stage after, inverted
Nmp_a_hold_en a_p_hold hpsb a_p vdd pmos_rvt l=20n nfin=24   $ hold branch while hps is high
Nmp_a_hold ph0 ph4 a_p_hold vdd pmos_rvt l=20n nfin=8   $ cross-coupled with line b
Nmn_a_hold ph0 ph4 a_n_hold vss nmos_rvt l=20n nfin=8   $ cross-coupled with line b
Nmn_a_hold_en a_n_hold hps a_n vss nmos_rvt l=20n nfin=16   $ hold branch while hps is high
Nmn_a_late ph0 ph2 a_n_late vss nmos_rvt l=20n nfin=8   $ second stage after, inverted
Nmn_a_late_en a_n_late hps_late a_n_run vss nmos_rvt l=20n nfin=16   $ late branch when hps_late is high
Nmn_a_ring ph0 ph3 a_n_ring vss nmos_rvt l=20n nfin=8   $ ring input, as a ring cell
Nmn_a_ring_en a_n_ring hps_lateb a_n_run vss nmos_rvt l=20n nfin=16   $ ring branch when hps_late is low
Nmn_a_run a_n_run hpsb a_n vss nmos_rvt l=20n nfin=16   $ ring and late branches off while hps is high
Nmn_a_foot a_n vbn vss vss nmos_rvt l=20n nfin=56   $ as the header

* Realignment stage, line b
Nmp_b_head b_p vbp vdd vdd pmos_rvt l=20n nfin=56   $ as line a
Nmp_b_run b_p_run hps b_p vdd pmos_rvt l=20n nfin=24   $ as line a
Nmp_b_ring_en b_p_ring hps_late b_p_run vdd pmos_rvt l=20n nfin=24   $ as line a
Nmp_b_ring ph4 ph7 b_p_ring vdd pmos_rvt l=20n nfin=8   $ as line a
Nmp_b_late_en b_p_late hps_lateb b_p_run vdd pmos_rvt l=20n nfin=24   $ as line a
Nmp_b_late ph4 ph6 b_p_late vdd pmos_rvt l=20n nfin=8   $ as line a
Nmp_b_hold_en b_p_hold hpsb b_p vdd pmos_rvt l=20n nfin=24   $ as line a
Nmp_b_hold ph4 ph0 b_p_hold vdd pmos_rvt l=20n nfin=8   $ as line a
Nmn_b_hold ph4 ph0 b_n_hold vss nmos_rvt l=20n nfin=8   $ as line a
Nmn_b_hold_en b_n_hold hps b_n vss nmos_rvt l=20n nfin=16   $ as line a
Nmn_b_late ph4 ph6 b_n_late vss nmos_rvt l=20n nfin=8   $ as line a
Nmn_b_late_en b_n_late hps_late b_n_run vss nmos_rvt l=20n nfin=16   $ as line a
Nmn_b_ring ph4 ph7 b_n_ring vss nmos_rvt l=20n nfin=8   $ as line a
Nmn_b_ring_en b_n_ring hps_lateb b_n_run vss nmos_rvt l=20n nfin=16   $ as line a
Nmn_b_run b_n_run hpsb b_n vss nmos_rvt l=20n nfin=16   $ as line a
Nmn_b_foot b_n vbn vss vss nmos_rvt l=20n nfin=56   $ as line a

* Ring stages 2 to 4
X2a ph0 ph5 vbn vbp vdd vss starved_inv wire_cap={wire_cap}
X2b ph4 ph1 vbn vbp vdd vss starved_inv wire_cap={wire_cap}
X3a ph5 ph2 vbn vbp vdd vss starved_inv wire_cap={wire_cap}
X3b ph1 ph6 vbn vbp vdd vss starved_inv wire_cap={wire_cap}
X4a ph2 ph7 vbn vbp vdd vss starved_inv wire_cap={wire_cap}
X4b ph6 ph3 vbn vbp vdd vss starved_inv wire_cap={wire_cap}

* Keepers
Nmp_k1_head k1_p vbp vdd vdd pmos_rvt l=20n nfin=8   $ a quarter of a cell's current, weak enough to be overdriven
Nmp_k1a ph0 ph4 k1_p vdd pmos_rvt l=20n nfin=2   $ keeper pair
Nmp_k1b ph4 ph0 k1_p vdd pmos_rvt l=20n nfin=2   $ keeper pair
Nmn_k1a ph0 ph4 k1_n vss nmos_rvt l=20n nfin=2   $ keeper pair
Nmn_k1b ph4 ph0 k1_n vss nmos_rvt l=20n nfin=2   $ keeper pair
Nmn_k1_foot k1_n vbn vss vss nmos_rvt l=20n nfin=8   $ as the header
Nmp_k2_head k2_p vbp vdd vdd pmos_rvt l=20n nfin=8   $ as stage 1
Nmp_k2a ph5 ph1 k2_p vdd pmos_rvt l=20n nfin=2   $ as stage 1
Nmp_k2b ph1 ph5 k2_p vdd pmos_rvt l=20n nfin=2   $ as stage 1
Nmn_k2a ph5 ph1 k2_n vss nmos_rvt l=20n nfin=2   $ as stage 1
Nmn_k2b ph1 ph5 k2_n vss nmos_rvt l=20n nfin=2   $ as stage 1
Nmn_k2_foot k2_n vbn vss vss nmos_rvt l=20n nfin=8   $ as stage 1
Nmp_k3_head k3_p vbp vdd vdd pmos_rvt l=20n nfin=8   $ as stage 1
Nmp_k3a ph2 ph6 k3_p vdd pmos_rvt l=20n nfin=2   $ as stage 1
Nmp_k3b ph6 ph2 k3_p vdd pmos_rvt l=20n nfin=2   $ as stage 1
Nmn_k3a ph2 ph6 k3_n vss nmos_rvt l=20n nfin=2   $ as stage 1
Nmn_k3b ph6 ph2 k3_n vss nmos_rvt l=20n nfin=2   $ as stage 1
Nmn_k3_foot k3_n vbn vss vss nmos_rvt l=20n nfin=8   $ as stage 1
Nmp_k4_head k4_p vbp vdd vdd pmos_rvt l=20n nfin=8   $ as stage 1
Nmp_k4a ph7 ph3 k4_p vdd pmos_rvt l=20n nfin=2   $ as stage 1
Nmp_k4b ph3 ph7 k4_p vdd pmos_rvt l=20n nfin=2   $ as stage 1
Nmn_k4a ph7 ph3 k4_n vss nmos_rvt l=20n nfin=2   $ as stage 1
Nmn_k4b ph3 ph7 k4_n vss nmos_rvt l=20n nfin=2   $ as stage 1
Nmn_k4_foot k4_n vbn vss vss nmos_rvt l=20n nfin=8   $ as stage 1

* Start-up reset
* Pull ph5 and ph6 low together because no state with equal lines in every stage satisfies both.
Nmn_rst5 ph5 rst vss vss nmos_rvt l=20n nfin=4   $ overrides a starved pull-up at every corner
Nmn_rst6 ph6 rst vss vss nmos_rvt l=20n nfin=4   $ as ph5

* Balance loads
* Stage 3 drives the clock buffer's quadrature stage, which took the place of a whole spare ring
* cell on stage 2. A spare inverter of three fins is left on stage 2, so the ring runs within 0.25%
* of its former frequency at the same code and the clock path keeps its delay. Every phase but ph5
* and ph6 gets the reset drain.
Nmp_s5_head s5_p vbp vdd vdd pmos_rvt l=20n nfin=12   $ four times its switch
Nmp_s5 s5 ph5 s5_p vdd pmos_rvt l=20n nfin=3   $ sets the ring's period at a code
Nmn_s5 s5 ph5 s5_n vss nmos_rvt l=20n nfin=3   $ sets the ring's period at a code
Nmn_s5_foot s5_n vbn vss vss nmos_rvt l=20n nfin=12   $ four times its switch
Nmp_s1_head s1_p vbp vdd vdd pmos_rvt l=20n nfin=12   $ as on ph5
Nmp_s1 s1 ph1 s1_p vdd pmos_rvt l=20n nfin=3   $ as on ph5
Nmn_s1 s1 ph1 s1_n vss nmos_rvt l=20n nfin=3   $ as on ph5
Nmn_s1_foot s1_n vbn vss vss nmos_rvt l=20n nfin=12   $ as on ph5
Nmn_r0 ph0 vss vss vss nmos_rvt l=20n nfin=4   $ reset drain
Nmn_r1 ph1 vss vss vss nmos_rvt l=20n nfin=4   $ reset drain
Nmn_r2 ph2 vss vss vss nmos_rvt l=20n nfin=4   $ reset drain
Nmn_r3 ph3 vss vss vss nmos_rvt l=20n nfin=4   $ reset drain
Nmn_r4 ph4 vss vss vss nmos_rvt l=20n nfin=4   $ reset drain
Nmn_r7 ph7 vss vss vss nmos_rvt l=20n nfin=4   $ reset drain

* Ring wires
* The phase nets are ports but also the ring's own wires, so they get the same load as the generator's taps.
Cw_ph0 ph0 vss {wire_cap*cap_scale}
Cw_ph1 ph1 vss {wire_cap*cap_scale}
Cw_ph2 ph2 vss {wire_cap*cap_scale}
Cw_ph3 ph3 vss {wire_cap*cap_scale}
Cw_ph4 ph4 vss {wire_cap*cap_scale}
Cw_ph5 ph5 vss {wire_cap*cap_scale}
Cw_ph6 ph6 vss {wire_cap*cap_scale}
Cw_ph7 ph7 vss {wire_cap*cap_scale}

* Local wires
Cw_s5 s5 vss {wire_cap*cap_scale}
Cw_s5_p s5_p vss {wire_cap*cap_scale}
Cw_s5_n s5_n vss {wire_cap*cap_scale}
Cw_s1 s1 vss {wire_cap*cap_scale}
Cw_s1_p s1_p vss {wire_cap*cap_scale}
Cw_s1_n s1_n vss {wire_cap*cap_scale}
Cw_a_p a_p vss {wire_cap*cap_scale}
Cw_a_p_run a_p_run vss {wire_cap*cap_scale}
Cw_a_p_ring a_p_ring vss {wire_cap*cap_scale}
Cw_a_p_late a_p_late vss {wire_cap*cap_scale}
Cw_a_p_hold a_p_hold vss {wire_cap*cap_scale}
Cw_a_n_hold a_n_hold vss {wire_cap*cap_scale}
Cw_a_n_late a_n_late vss {wire_cap*cap_scale}
Cw_a_n_ring a_n_ring vss {wire_cap*cap_scale}
Cw_a_n_run a_n_run vss {wire_cap*cap_scale}
Cw_a_n a_n vss {wire_cap*cap_scale}
Cw_b_p b_p vss {wire_cap*cap_scale}
Cw_b_p_run b_p_run vss {wire_cap*cap_scale}
Cw_b_p_ring b_p_ring vss {wire_cap*cap_scale}
Cw_b_p_late b_p_late vss {wire_cap*cap_scale}
Cw_b_p_hold b_p_hold vss {wire_cap*cap_scale}
Cw_b_n_hold b_n_hold vss {wire_cap*cap_scale}
Cw_b_n_late b_n_late vss {wire_cap*cap_scale}
Cw_b_n_ring b_n_ring vss {wire_cap*cap_scale}
Cw_b_n_run b_n_run vss {wire_cap*cap_scale}
Cw_b_n b_n vss {wire_cap*cap_scale}
Cw_k1_p k1_p vss {wire_cap*cap_scale}
Cw_k1_n k1_n vss {wire_cap*cap_scale}
Cw_k2_p k2_p vss {wire_cap*cap_scale}
Cw_k2_n k2_n vss {wire_cap*cap_scale}
Cw_k3_p k3_p vss {wire_cap*cap_scale}
Cw_k3_n k3_n vss {wire_cap*cap_scale}
Cw_k4_p k4_p vss {wire_cap*cap_scale}
Cw_k4_n k4_n vss {wire_cap*cap_scale}
.ends mo
