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
Npdiode pdmid pgate vdd vdd pmos_rvt l=20n nfin=512   $ 0.6 uA per fin, near weak inversion, so that it saturates within the cascode's threshold difference
Npdcas pgate pgate pdmid vdd pmos_slvt l=20n nfin=512   $ the output's cascode, so that Npdiode and Npout see the same drain voltage
Npout pmid pgate vdd vdd pmos_rvt l=20n nfin=512   $ 1:1 with Npdiode

* output cascode
* The DAC's string top moves by 0.9 mV at every carry of its fine bits; without a cascode the
* 9 kohm output of Npout turned that into 0.03% of current, half a DAC step at each carry;
* with the cascode the carry moves the current by under 0.01%.
Npcas idac pgate pmid vdd pmos_slvt l=20n nfin=512   $ low threshold on Npout's gate: holds Npout's source-drain at the threshold difference

Cw_mid mid vss {wire_cap*cap_scale}
Cw_copymid copymid vss {wire_cap*cap_scale}
Cw_pgate pgate vss {wire_cap*cap_scale}
Cw_pmid pmid vss {wire_cap*cap_scale}
Cw_pdmid pdmid vss {wire_cap*cap_scale}
.ends ibias
