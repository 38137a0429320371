* Sampler clock-pin load
.subckt sampler_clock clk vdd vss params: wire_cap=0.15f

* Clocked devices of the sampler
* The tail and three precharge drains share one node, which falls while the clock is high and is
* precharged while it is low, as the sampler's integration nodes and its falling output are. Each gate
* then carries its Miller charge as in the sampler. The fourth precharge sits on vdd like the output
* that stays high, and the joined node has the wires of the four nets it stands for.
Nntail pin clk vss vss nmos_rvt l=20n nfin=20   $ as the sampler's clocked tail
Npren pin clk vdd vdd pmos_rvt l=20n nfin=4   $ as the integration-node precharge
Nprep pin clk vdd vdd pmos_rvt l=20n nfin=4   $ as the other integration-node precharge
Npresn pin clk vdd vdd pmos_rvt l=20n nfin=4   $ as the precharge of the output that falls
Npresp vdd clk vdd vdd pmos_rvt l=20n nfin=4   $ as the precharge of the output that stays high

* wire loads
Cw_pin pin vss {4*wire_cap*cap_scale}
.ends sampler_clock
