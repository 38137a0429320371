* Demux clock-pin load
.subckt demux_clock clk wck vdd vss params: wire_cap=0.15f

* Clock inverters of the demux
* Each output swings on its own wire, so its gate carries the full Miller charge. Without the
* shift and word registers behind it the output switches sooner than in the demux.
Nnckn ckn clk vss vss nmos_rvt l=20n nfin=4   $ as the shift-register clock inverter
Npckn ckn clk vdd vdd pmos_rvt l=20n nfin=5   $ as the shift-register clock inverter
Nnwkn wkn wck vss vss nmos_rvt l=20n nfin=3   $ as the word-register clock inverter
Npwkn wkn wck vdd vdd pmos_rvt l=20n nfin=4   $ as the word-register clock inverter

* wire loads
Cw_ckn ckn vss {wire_cap*cap_scale}
Cw_wkn wkn vss {wire_cap*cap_scale}
.ends demux_clock
