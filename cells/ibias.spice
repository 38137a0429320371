* Reference current mirrors
.subckt ibias iref nctle idac vdd vss params: wire_cap=0.15f

* master stack
* 64 fins at 320 uA rather than four at 20 uA, because the DAC's reference copies this
* stack and a four-fin copy put about 16% sigma on the DAC's whole range.
Nmaster mid iref vss vss nmos_rvt l=20n nfin=64   $ same current density as the CTLE tails
Nstack iref iref mid vss nmos_slvt l=20n nfin=64   $ lower threshold holds mid near the tail's drain voltage

* CTLE tail line filter
Rfilter iref nctle {20k*res_scale}
Cfilter nctle vss {200f*cap_scale}

* copy of the master for the DAC
Ncopy copymid iref vss vss nmos_rvt l=20n nfin=64   $ replica of Nmaster
Ncopystack pgate iref copymid vss nmos_slvt l=20n nfin=64   $ replica of Nstack
Npdiode pgate pgate vdd vdd pmos_rvt l=20n nfin=128   $ 2.5 uA per fin
Npout idac pgate vdd vdd pmos_rvt l=20n nfin=128   $ 1:1 with Npdiode

Cw_mid mid vss {wire_cap*cap_scale}
Cw_copymid copymid vss {wire_cap*cap_scale}
Cw_pgate pgate vss {wire_cap*cap_scale}
.ends ibias
