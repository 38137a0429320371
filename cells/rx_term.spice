* Centre-tapped input termination
.subckt rx_term inp inn vss params: wire_cap=0.15f
Rtermp inp centre {50*res_scale}
Rtermn inn centre {50*res_scale}

* centre tap, decoupled only
Ccentre centre vss {2p*cap_scale}
Cw_centre centre vss {wire_cap*cap_scale}
.ends rx_term
