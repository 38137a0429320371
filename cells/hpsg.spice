* Half-period signal generator
.subckt hpsg d db vbn vbp trim0 trim1 trim2 trim3 trim4 hps hpsb hps_late hps_lateb vdd vss params: wire_cap=0.15f

* Phase trim, the chain's first cell on both lines
* It is common to every tap, so hps and hps_late, and every ring edge after them, move together.
X1d d d1 vbn vbp trim0 trim1 trim2 trim3 trim4 vdd vss trim_cell wire_cap={wire_cap}
X1b db b1 vbn vbp trim0 trim1 trim2 trim3 trim4 vdd vss trim_cell wire_cap={wire_cap}

* Delay chain of ring cells
X2d d1 d2 vbn vbp vdd vss starved_inv wire_cap={wire_cap}
X2b b1 b2 vbn vbp vdd vss starved_inv wire_cap={wire_cap}
X3d d2 d3 vbn vbp vdd vss starved_inv wire_cap={wire_cap}
X3b b2 b3 vbn vbp vdd vss starved_inv wire_cap={wire_cap}
X4d d3 d4 vbn vbp vdd vss starved_inv wire_cap={wire_cap}
X4b b3 b4 vbn vbp vdd vss starved_inv wire_cap={wire_cap}
X5d d4 d5 vbn vbp vdd vss starved_inv wire_cap={wire_cap}
X5b b4 b5 vbn vbp vdd vss starved_inv wire_cap={wire_cap}

* Chain loads
* Cells 2, 3 and 4 carry the loads of ring stages 2, 3 and 4, so that each delays as its ring stage at every
* corner and hps lasts as long as an edge takes from ph0 to ph2. The extra gates are MOS loads with their
* channels on the rails, because spare inverters in their place kept the reset operating point from converging.
* Tap 2 gets the gates of the ring's balance inverter on ph5, and tap 3, beside its tap buffer, a load for the
* late branch's gates on ph2. Tap 4 carries the next cell alone, as ph7, and tap 5 keeps two ring-cell inputs.
Nmn_l2d vss d2 vss vss nmos_rvt l=20n nfin=3   $ as the balance inverter's nmos on ph5
Nmp_l2d vdd d2 vdd vdd pmos_rvt l=20n nfin=3   $ as its pmos
Nmn_l2b vss b2 vss vss nmos_rvt l=20n nfin=3   $ as on d2
Nmp_l2b vdd b2 vdd vdd pmos_rvt l=20n nfin=3   $ as on d2
Nmn_l3d vss d3 vss vss nmos_rvt l=20n nfin=4   $ half the late branch's fins, because its gates sit in stacks and load ph2 less
Nmp_l3d vdd d3 vdd vdd pmos_rvt l=20n nfin=4   $ as Nmn_l3d
Nmn_l3b vss b3 vss vss nmos_rvt l=20n nfin=4   $ as on d3
Nmp_l3b vdd b3 vdd vdd pmos_rvt l=20n nfin=4   $ as on d3
Xspare5d d5 spare5d vbn vbp vdd vss starved_inv wire_cap={wire_cap}
Xspare5b b5 spare5b vbn vbp vdd vss starved_inv wire_cap={wire_cap}

* Tap buffers
* The XORs hang on buffered taps so that the tap loads stay equal, and buffers 1 and 5 get a spare cell to match the load of buffer 3.
Xtap1d d1 t1d vbn vbp vdd vss starved_inv wire_cap={wire_cap}
Xtap1b b1 t1b vbn vbp vdd vss starved_inv wire_cap={wire_cap}
Xtap3d d3 t3d vbn vbp vdd vss starved_inv wire_cap={wire_cap}
Xtap3b b3 t3b vbn vbp vdd vss starved_inv wire_cap={wire_cap}
Xtap5d d5 t5d vbn vbp vdd vss starved_inv wire_cap={wire_cap}
Xtap5b b5 t5b vbn vbp vdd vss starved_inv wire_cap={wire_cap}
Xtapspare1d t1d tspare1d vbn vbp vdd vss starved_inv wire_cap={wire_cap}
Xtapspare1b t1b tspare1b vbn vbp vdd vss starved_inv wire_cap={wire_cap}
Xtapspare5d t5d tspare5d vbn vbp vdd vss starved_inv wire_cap={wire_cap}
Xtapspare5b t5b tspare5b vbn vbp vdd vss starved_inv wire_cap={wire_cap}

* XOR of taps 1 and 3, for hps
Nmp_x1_head x1_p vbp vdd vdd pmos_rvt l=20n nfin=96   $ three ring cells, so the four-fin stacks limit less
Nmp_x1_u1 x1_u1 t1d x1_p vdd pmos_rvt l=20n nfin=6   $ half a ring input, as two gates share each buffer
Nmp_x1_u2 x1_out t3b x1_u1 vdd pmos_rvt l=20n nfin=6   $ as above
Nmp_x1_u3 x1_u3 t1b x1_p vdd pmos_rvt l=20n nfin=6   $ as above
Nmp_x1_u4 x1_out t3d x1_u3 vdd pmos_rvt l=20n nfin=6   $ as above
Nmn_x1_d1 x1_out t1d x1_d1 vss nmos_rvt l=20n nfin=4   $ as above
Nmn_x1_d2 x1_d1 t3d x1_n vss nmos_rvt l=20n nfin=4   $ as above
Nmn_x1_d3 x1_out t1b x1_d3 vss nmos_rvt l=20n nfin=4   $ as above
Nmn_x1_d4 x1_d3 t3b x1_n vss nmos_rvt l=20n nfin=4   $ as above
Nmn_x1_foot x1_n vbn vss vss nmos_rvt l=20n nfin=96   $ three ring cells, so the four-fin stacks limit less

* XNOR of taps 1 and 3, for hpsb
Nmp_x2_head x2_p vbp vdd vdd pmos_rvt l=20n nfin=96   $ three ring cells, so the four-fin stacks limit less
Nmp_x2_u1 x2_u1 t1d x2_p vdd pmos_rvt l=20n nfin=6   $ half a ring input, as two gates share each buffer
Nmp_x2_u2 x2_out t3d x2_u1 vdd pmos_rvt l=20n nfin=6   $ as above
Nmp_x2_u3 x2_u3 t1b x2_p vdd pmos_rvt l=20n nfin=6   $ as above
Nmp_x2_u4 x2_out t3b x2_u3 vdd pmos_rvt l=20n nfin=6   $ as above
Nmn_x2_d1 x2_out t1d x2_d1 vss nmos_rvt l=20n nfin=4   $ as above
Nmn_x2_d2 x2_d1 t3b x2_n vss nmos_rvt l=20n nfin=4   $ as above
Nmn_x2_d3 x2_out t1b x2_d3 vss nmos_rvt l=20n nfin=4   $ as above
Nmn_x2_d4 x2_d3 t3d x2_n vss nmos_rvt l=20n nfin=4   $ as above
Nmn_x2_foot x2_n vbn vss vss nmos_rvt l=20n nfin=96   $ three ring cells, so the four-fin stacks limit less

* XOR of taps 3 and 5, for hps_late
* Each stack has the gate that fires its edge next to the output (t3 fires the pull-up, t5 the pull-down) and
* the gate that is already on next to the rail. The stack node then starts every edge at the rail, not at a
* level left by the last pulse, and the late branch is on by the same amount at every release. The hps XOR
* keeps the other order, because with both reordered the replica's reset operating point at ff did not converge.
Nmp_x3_head x3_p vbp vdd vdd pmos_rvt l=20n nfin=96   $ three ring cells, so the four-fin stacks limit less
Nmp_x3_u1 x3_u1 t5b x3_p vdd pmos_rvt l=20n nfin=6   $ half a ring input, as two gates share each buffer
Nmp_x3_u2 x3_out t3d x3_u1 vdd pmos_rvt l=20n nfin=6   $ as above
Nmp_x3_u3 x3_u3 t5d x3_p vdd pmos_rvt l=20n nfin=6   $ as above
Nmp_x3_u4 x3_out t3b x3_u3 vdd pmos_rvt l=20n nfin=6   $ as above
Nmn_x3_d1 x3_out t5d x3_d1 vss nmos_rvt l=20n nfin=4   $ as above
Nmn_x3_d2 x3_d1 t3d x3_n vss nmos_rvt l=20n nfin=4   $ as above
Nmn_x3_d3 x3_out t5b x3_d3 vss nmos_rvt l=20n nfin=4   $ as above
Nmn_x3_d4 x3_d3 t3b x3_n vss nmos_rvt l=20n nfin=4   $ as above
Nmn_x3_foot x3_n vbn vss vss nmos_rvt l=20n nfin=96   $ three ring cells, so the four-fin stacks limit less

* XNOR of taps 3 and 5, for hps_lateb
Nmp_x4_head x4_p vbp vdd vdd pmos_rvt l=20n nfin=96   $ three ring cells, so the four-fin stacks limit less
Nmp_x4_u1 x4_u1 t3d x4_p vdd pmos_rvt l=20n nfin=6   $ half a ring input, as two gates share each buffer
Nmp_x4_u2 x4_out t5d x4_u1 vdd pmos_rvt l=20n nfin=6   $ as above
Nmp_x4_u3 x4_u3 t3b x4_p vdd pmos_rvt l=20n nfin=6   $ as above
Nmp_x4_u4 x4_out t5b x4_u3 vdd pmos_rvt l=20n nfin=6   $ as above
Nmn_x4_d1 x4_out t3d x4_d1 vss nmos_rvt l=20n nfin=4   $ as above
Nmn_x4_d2 x4_d1 t5b x4_n vss nmos_rvt l=20n nfin=4   $ as above
Nmn_x4_d3 x4_out t3b x4_d3 vss nmos_rvt l=20n nfin=4   $ as above
Nmn_x4_d4 x4_d3 t5d x4_n vss nmos_rvt l=20n nfin=4   $ as above
Nmn_x4_foot x4_n vbn vss vss nmos_rvt l=20n nfin=96   $ three ring cells, so the four-fin stacks limit less

* Select drivers
* Each select line carries 80 fins of enable gates in the ring. The XORs and both driver stages get eight times their switch in header and
* footer, because a 62.5 ps pulse through slower edges would shrink by a pattern-dependent amount.
Nmp_x1_mid_head x1_mid_p vbp vdd vdd pmos_rvt l=20n nfin=96   $ eight times its switch for a fast edge
Nmp_x1_mid x1_mid x1_out x1_mid_p vdd pmos_rvt l=20n nfin=12   $ a quarter of the driver input
Nmn_x1_mid x1_mid x1_out x1_mid_n vss nmos_rvt l=20n nfin=12   $ a quarter of the driver input
Nmn_x1_mid_foot x1_mid_n vbn vss vss nmos_rvt l=20n nfin=96   $ eight times its switch
Nmp_x1_drv_head x1_drv_p vbp vdd vdd pmos_rvt l=20n nfin=192   $ eight times its switch for a fast edge on the select load
Nmp_x1_drv hps x1_mid x1_drv_p vdd pmos_rvt l=20n nfin=24   $ sized for 80 fins of enables
Nmn_x1_drv hps x1_mid x1_drv_n vss nmos_rvt l=20n nfin=24   $ sized for 80 fins of enables
Nmn_x1_drv_foot x1_drv_n vbn vss vss nmos_rvt l=20n nfin=192   $ eight times its switch
Nmp_x2_mid_head x2_mid_p vbp vdd vdd pmos_rvt l=20n nfin=96   $ eight times its switch for a fast edge
Nmp_x2_mid x2_mid x2_out x2_mid_p vdd pmos_rvt l=20n nfin=12   $ a quarter of the driver input
Nmn_x2_mid x2_mid x2_out x2_mid_n vss nmos_rvt l=20n nfin=12   $ a quarter of the driver input
Nmn_x2_mid_foot x2_mid_n vbn vss vss nmos_rvt l=20n nfin=96   $ eight times its switch
Nmp_x2_drv_head x2_drv_p vbp vdd vdd pmos_rvt l=20n nfin=192   $ eight times its switch for a fast edge on the select load
Nmp_x2_drv hpsb x2_mid x2_drv_p vdd pmos_rvt l=20n nfin=24   $ sized for 80 fins of enables
Nmn_x2_drv hpsb x2_mid x2_drv_n vss nmos_rvt l=20n nfin=24   $ sized for 80 fins of enables
Nmn_x2_drv_foot x2_drv_n vbn vss vss nmos_rvt l=20n nfin=192   $ eight times its switch
Nmp_x3_mid_head x3_mid_p vbp vdd vdd pmos_rvt l=20n nfin=96   $ eight times its switch for a fast edge
Nmp_x3_mid x3_mid x3_out x3_mid_p vdd pmos_rvt l=20n nfin=12   $ a quarter of the driver input
Nmn_x3_mid x3_mid x3_out x3_mid_n vss nmos_rvt l=20n nfin=12   $ a quarter of the driver input
Nmn_x3_mid_foot x3_mid_n vbn vss vss nmos_rvt l=20n nfin=96   $ eight times its switch
Nmp_x3_drv_head x3_drv_p vbp vdd vdd pmos_rvt l=20n nfin=192   $ eight times its switch for a fast edge on the select load
Nmp_x3_drv hps_late x3_mid x3_drv_p vdd pmos_rvt l=20n nfin=24   $ sized for 80 fins of enables
Nmn_x3_drv hps_late x3_mid x3_drv_n vss nmos_rvt l=20n nfin=24   $ sized for 80 fins of enables
Nmn_x3_drv_foot x3_drv_n vbn vss vss nmos_rvt l=20n nfin=192   $ eight times its switch
Nmp_x4_mid_head x4_mid_p vbp vdd vdd pmos_rvt l=20n nfin=96   $ eight times its switch for a fast edge
Nmp_x4_mid x4_mid x4_out x4_mid_p vdd pmos_rvt l=20n nfin=12   $ a quarter of the driver input
Nmn_x4_mid x4_mid x4_out x4_mid_n vss nmos_rvt l=20n nfin=12   $ a quarter of the driver input
Nmn_x4_mid_foot x4_mid_n vbn vss vss nmos_rvt l=20n nfin=96   $ eight times its switch
Nmp_x4_drv_head x4_drv_p vbp vdd vdd pmos_rvt l=20n nfin=192   $ eight times its switch for a fast edge on the select load
Nmp_x4_drv hps_lateb x4_mid x4_drv_p vdd pmos_rvt l=20n nfin=24   $ sized for 80 fins of enables
Nmn_x4_drv hps_lateb x4_mid x4_drv_n vss nmos_rvt l=20n nfin=24   $ sized for 80 fins of enables
Nmn_x4_drv_foot x4_drv_n vbn vss vss nmos_rvt l=20n nfin=192   $ eight times its switch

* Keepers, as in the ring
Nmp_k1_head k1_p vbp vdd vdd pmos_rvt l=20n nfin=8   $ as the ring keepers
Nmp_k1a d1 b1 k1_p vdd pmos_rvt l=20n nfin=2   $ as the ring keepers
Nmp_k1b b1 d1 k1_p vdd pmos_rvt l=20n nfin=2   $ as the ring keepers
Nmn_k1a d1 b1 k1_n vss nmos_rvt l=20n nfin=2   $ as the ring keepers
Nmn_k1b b1 d1 k1_n vss nmos_rvt l=20n nfin=2   $ as the ring keepers
Nmn_k1_foot k1_n vbn vss vss nmos_rvt l=20n nfin=8   $ as the ring keepers
Nmp_k2_head k2_p vbp vdd vdd pmos_rvt l=20n nfin=8   $ as the ring keepers
Nmp_k2a d2 b2 k2_p vdd pmos_rvt l=20n nfin=2   $ as the ring keepers
Nmp_k2b b2 d2 k2_p vdd pmos_rvt l=20n nfin=2   $ as the ring keepers
Nmn_k2a d2 b2 k2_n vss nmos_rvt l=20n nfin=2   $ as the ring keepers
Nmn_k2b b2 d2 k2_n vss nmos_rvt l=20n nfin=2   $ as the ring keepers
Nmn_k2_foot k2_n vbn vss vss nmos_rvt l=20n nfin=8   $ as the ring keepers
Nmp_k3_head k3_p vbp vdd vdd pmos_rvt l=20n nfin=8   $ as the ring keepers
Nmp_k3a d3 b3 k3_p vdd pmos_rvt l=20n nfin=2   $ as the ring keepers
Nmp_k3b b3 d3 k3_p vdd pmos_rvt l=20n nfin=2   $ as the ring keepers
Nmn_k3a d3 b3 k3_n vss nmos_rvt l=20n nfin=2   $ as the ring keepers
Nmn_k3b b3 d3 k3_n vss nmos_rvt l=20n nfin=2   $ as the ring keepers
Nmn_k3_foot k3_n vbn vss vss nmos_rvt l=20n nfin=8   $ as the ring keepers
Nmp_k4_head k4_p vbp vdd vdd pmos_rvt l=20n nfin=8   $ as the ring keepers
Nmp_k4a d4 b4 k4_p vdd pmos_rvt l=20n nfin=2   $ as the ring keepers
Nmp_k4b b4 d4 k4_p vdd pmos_rvt l=20n nfin=2   $ as the ring keepers
Nmn_k4a d4 b4 k4_n vss nmos_rvt l=20n nfin=2   $ as the ring keepers
Nmn_k4b b4 d4 k4_n vss nmos_rvt l=20n nfin=2   $ as the ring keepers
Nmn_k4_foot k4_n vbn vss vss nmos_rvt l=20n nfin=8   $ as the ring keepers
Nmp_k5_head k5_p vbp vdd vdd pmos_rvt l=20n nfin=8   $ as the ring keepers
Nmp_k5a d5 b5 k5_p vdd pmos_rvt l=20n nfin=2   $ as the ring keepers
Nmp_k5b b5 d5 k5_p vdd pmos_rvt l=20n nfin=2   $ as the ring keepers
Nmn_k5a d5 b5 k5_n vss nmos_rvt l=20n nfin=2   $ as the ring keepers
Nmn_k5b b5 d5 k5_n vss nmos_rvt l=20n nfin=2   $ as the ring keepers
Nmn_k5_foot k5_n vbn vss vss nmos_rvt l=20n nfin=8   $ as the ring keepers

* Reset drains, as on every ring phase
Nmn_rd1 d1 vss vss vss nmos_rvt l=20n nfin=4   $ as the ring reset drain
Nmn_rb1 b1 vss vss vss nmos_rvt l=20n nfin=4   $ as the ring reset drain
Nmn_rd2 d2 vss vss vss nmos_rvt l=20n nfin=4   $ as the ring reset drain
Nmn_rb2 b2 vss vss vss nmos_rvt l=20n nfin=4   $ as the ring reset drain
Nmn_rd3 d3 vss vss vss nmos_rvt l=20n nfin=4   $ as the ring reset drain
Nmn_rb3 b3 vss vss vss nmos_rvt l=20n nfin=4   $ as the ring reset drain
Nmn_rd4 d4 vss vss vss nmos_rvt l=20n nfin=4   $ as the ring reset drain
Nmn_rb4 b4 vss vss vss nmos_rvt l=20n nfin=4   $ as the ring reset drain
Nmn_rd5 d5 vss vss vss nmos_rvt l=20n nfin=4   $ as the ring reset drain
Nmn_rb5 b5 vss vss vss nmos_rvt l=20n nfin=4   $ as the ring reset drain

* Local wires
Cw_x1_mid_p x1_mid_p vss {wire_cap*cap_scale}
Cw_x1_mid_n x1_mid_n vss {wire_cap*cap_scale}
Cw_x2_mid_p x2_mid_p vss {wire_cap*cap_scale}
Cw_x2_mid_n x2_mid_n vss {wire_cap*cap_scale}
Cw_x3_mid_p x3_mid_p vss {wire_cap*cap_scale}
Cw_x3_mid_n x3_mid_n vss {wire_cap*cap_scale}
Cw_x4_mid_p x4_mid_p vss {wire_cap*cap_scale}
Cw_x4_mid_n x4_mid_n vss {wire_cap*cap_scale}
Cw_d1 d1 vss {wire_cap*cap_scale}
Cw_b1 b1 vss {wire_cap*cap_scale}
Cw_d2 d2 vss {wire_cap*cap_scale}
Cw_b2 b2 vss {wire_cap*cap_scale}
Cw_d3 d3 vss {wire_cap*cap_scale}
Cw_b3 b3 vss {wire_cap*cap_scale}
Cw_d4 d4 vss {wire_cap*cap_scale}
Cw_b4 b4 vss {wire_cap*cap_scale}
Cw_d5 d5 vss {wire_cap*cap_scale}
Cw_b5 b5 vss {wire_cap*cap_scale}
Cw_spare5d spare5d vss {wire_cap*cap_scale}
Cw_spare5b spare5b vss {wire_cap*cap_scale}
Cw_t1d t1d vss {wire_cap*cap_scale}
Cw_t1b t1b vss {wire_cap*cap_scale}
Cw_t3d t3d vss {wire_cap*cap_scale}
Cw_t3b t3b vss {wire_cap*cap_scale}
Cw_t5d t5d vss {wire_cap*cap_scale}
Cw_t5b t5b vss {wire_cap*cap_scale}
Cw_tspare1d tspare1d vss {wire_cap*cap_scale}
Cw_tspare1b tspare1b vss {wire_cap*cap_scale}
Cw_tspare5d tspare5d vss {wire_cap*cap_scale}
Cw_tspare5b tspare5b vss {wire_cap*cap_scale}
Cw_x1_p x1_p vss {wire_cap*cap_scale}
Cw_x1_u1 x1_u1 vss {wire_cap*cap_scale}
Cw_x1_u3 x1_u3 vss {wire_cap*cap_scale}
Cw_x1_d1 x1_d1 vss {wire_cap*cap_scale}
Cw_x1_d3 x1_d3 vss {wire_cap*cap_scale}
Cw_x1_n x1_n vss {wire_cap*cap_scale}
Cw_x1_out x1_out vss {wire_cap*cap_scale}
Cw_x1_mid x1_mid vss {wire_cap*cap_scale}
Cw_x1_drv_p x1_drv_p vss {wire_cap*cap_scale}
Cw_x1_drv_n x1_drv_n vss {wire_cap*cap_scale}
Cw_x2_p x2_p vss {wire_cap*cap_scale}
Cw_x2_u1 x2_u1 vss {wire_cap*cap_scale}
Cw_x2_u3 x2_u3 vss {wire_cap*cap_scale}
Cw_x2_d1 x2_d1 vss {wire_cap*cap_scale}
Cw_x2_d3 x2_d3 vss {wire_cap*cap_scale}
Cw_x2_n x2_n vss {wire_cap*cap_scale}
Cw_x2_out x2_out vss {wire_cap*cap_scale}
Cw_x2_mid x2_mid vss {wire_cap*cap_scale}
Cw_x2_drv_p x2_drv_p vss {wire_cap*cap_scale}
Cw_x2_drv_n x2_drv_n vss {wire_cap*cap_scale}
Cw_x3_p x3_p vss {wire_cap*cap_scale}
Cw_x3_u1 x3_u1 vss {wire_cap*cap_scale}
Cw_x3_u3 x3_u3 vss {wire_cap*cap_scale}
Cw_x3_d1 x3_d1 vss {wire_cap*cap_scale}
Cw_x3_d3 x3_d3 vss {wire_cap*cap_scale}
Cw_x3_n x3_n vss {wire_cap*cap_scale}
Cw_x3_out x3_out vss {wire_cap*cap_scale}
Cw_x3_mid x3_mid vss {wire_cap*cap_scale}
Cw_x3_drv_p x3_drv_p vss {wire_cap*cap_scale}
Cw_x3_drv_n x3_drv_n vss {wire_cap*cap_scale}
Cw_x4_p x4_p vss {wire_cap*cap_scale}
Cw_x4_u1 x4_u1 vss {wire_cap*cap_scale}
Cw_x4_u3 x4_u3 vss {wire_cap*cap_scale}
Cw_x4_d1 x4_d1 vss {wire_cap*cap_scale}
Cw_x4_d3 x4_d3 vss {wire_cap*cap_scale}
Cw_x4_n x4_n vss {wire_cap*cap_scale}
Cw_x4_out x4_out vss {wire_cap*cap_scale}
Cw_x4_mid x4_mid vss {wire_cap*cap_scale}
Cw_x4_drv_p x4_drv_p vss {wire_cap*cap_scale}
Cw_x4_drv_n x4_drv_n vss {wire_cap*cap_scale}
Cw_k1_p k1_p vss {wire_cap*cap_scale}
Cw_k1_n k1_n vss {wire_cap*cap_scale}
Cw_k2_p k2_p vss {wire_cap*cap_scale}
Cw_k2_n k2_n vss {wire_cap*cap_scale}
Cw_k3_p k3_p vss {wire_cap*cap_scale}
Cw_k3_n k3_n vss {wire_cap*cap_scale}
Cw_k4_p k4_p vss {wire_cap*cap_scale}
Cw_k4_n k4_n vss {wire_cap*cap_scale}
Cw_k5_p k5_p vss {wire_cap*cap_scale}
Cw_k5_n k5_n vss {wire_cap*cap_scale}
.ends hpsg
