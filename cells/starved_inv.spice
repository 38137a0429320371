* Current-starved inverter
.subckt starved_inv in out vbn vbp vdd vss params: wire_cap=0.15f
Nmp_head vp vbp vdd vdd pmos_rvt l=20n nfin=32   $ starving header, twice the vbp master so it sets the pull-up current
Nmp out in vp vdd pmos_rvt l=20n nfin=8   $ switch, a quarter of the header so the header limits
Nmn out in vn vss nmos_rvt l=20n nfin=8   $ switch, a quarter of the footer so the footer limits
Nmn_foot vn vbn vss vss nmos_rvt l=20n nfin=32   $ starving footer, twice the vbn master
Cw_vp vp vss {wire_cap*cap_scale}
Cw_vn vn vss {wire_cap*cap_scale}
.ends starved_inv
