* Ten-bit bias current DAC
.subckt idac code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 iref vbn vbp vdd vss params: wire_cap=0.15f

* Reference diode
* The unit branch is one fin, so the diode is sized for an LSB current of about 18 nA from 20 uA.
Nmn_ref iref iref vss vss nmos_rvt l=20n nfin=1120   $ 20 uA into 1120 fins gives the LSB current in one fin

* Binary branches, LSB first
Nmn_m0 s0 iref vss vss nmos_rvt l=20n nfin=1   $ weight 1
Nmn_s0 vbp code0 s0 vss nmos_rvt l=20n nfin=1   $ switch scaled with its branch
Nmn_m1 s1 iref vss vss nmos_rvt l=20n nfin=2   $ weight 2
Nmn_s1 vbp code1 s1 vss nmos_rvt l=20n nfin=2   $ switch scaled with its branch
Nmn_m2 s2 iref vss vss nmos_rvt l=20n nfin=4   $ weight 4
Nmn_s2 vbp code2 s2 vss nmos_rvt l=20n nfin=4   $ switch scaled with its branch
Nmn_m3 s3 iref vss vss nmos_rvt l=20n nfin=8   $ weight 8
Nmn_s3 vbp code3 s3 vss nmos_rvt l=20n nfin=8   $ switch scaled with its branch
Nmn_m4 s4 iref vss vss nmos_rvt l=20n nfin=16   $ weight 16
Nmn_s4 vbp code4 s4 vss nmos_rvt l=20n nfin=16   $ switch scaled with its branch
Nmn_m5 s5 iref vss vss nmos_rvt l=20n nfin=32   $ weight 32
Nmn_s5 vbp code5 s5 vss nmos_rvt l=20n nfin=32   $ switch scaled with its branch
Nmn_m6 s6 iref vss vss nmos_rvt l=20n nfin=64   $ weight 64
Nmn_s6 vbp code6 s6 vss nmos_rvt l=20n nfin=64   $ switch scaled with its branch
Nmn_m7 s7 iref vss vss nmos_rvt l=20n nfin=128   $ weight 128
Nmn_s7 vbp code7 s7 vss nmos_rvt l=20n nfin=128   $ switch scaled with its branch
Nmn_m8 s8 iref vss vss nmos_rvt l=20n nfin=256   $ weight 256
Nmn_s8 vbp code8 s8 vss nmos_rvt l=20n nfin=256   $ switch scaled with its branch
Nmn_m9 s9 iref vss vss nmos_rvt l=20n nfin=512   $ weight 512
Nmn_s9 vbp code9 s9 vss nmos_rvt l=20n nfin=512   $ switch scaled with its branch

* Bias masters
Nmp_vbp vbp vbp vdd vdd pmos_rvt l=20n nfin=16   $ vbp master, the ring headers mirror it
Nmp_copy vbn vbp vdd vdd pmos_rvt l=20n nfin=16   $ copies the DAC current into the vbn master
Nmn_vbn vbn vbn vss vss nmos_rvt l=20n nfin=16   $ vbn master, the ring footers and the cml2cmos tail mirror it

* Bias line decoupling
* The starved cells couple their switching into both lines, and 200 fF let vbn move by 2.6 mV with data activity.
Cd_vbp vbp vdd {2p*cap_scale}
Cd_vbn vbn vss {2p*cap_scale}

* Local wires
Cw_s0 s0 vss {wire_cap*cap_scale}
Cw_s1 s1 vss {wire_cap*cap_scale}
Cw_s2 s2 vss {wire_cap*cap_scale}
Cw_s3 s3 vss {wire_cap*cap_scale}
Cw_s4 s4 vss {wire_cap*cap_scale}
Cw_s5 s5 vss {wire_cap*cap_scale}
Cw_s6 s6 vss {wire_cap*cap_scale}
Cw_s7 s7 vss {wire_cap*cap_scale}
Cw_s8 s8 vss {wire_cap*cap_scale}
Cw_s9 s9 vss {wire_cap*cap_scale}
.ends idac
