* Generator select drivers held idle
.subckt hpsg_drivers vbn vbp hps hpsb hps_late hps_lateb vdd vss params: wire_cap=0.15f

* Driver stages of the generator
* Each switch gate sits on the rail that the generator's middle stage gives it with the line idle, so
* hps and hps_late are held low and their complements high through the same starved devices.
Nmp_x1_drv_head x1_drv_p vbp vdd vdd pmos_rvt l=20n nfin=192   $ as the hps driver
Nmp_x1_drv hps vdd x1_drv_p vdd pmos_rvt l=20n nfin=24   $ as the hps driver, off
Nmn_x1_drv hps vdd x1_drv_n vss nmos_rvt l=20n nfin=24   $ as the hps driver, holds hps low
Nmn_x1_drv_foot x1_drv_n vbn vss vss nmos_rvt l=20n nfin=192   $ as the hps driver
Nmp_x2_drv_head x2_drv_p vbp vdd vdd pmos_rvt l=20n nfin=192   $ as the hpsb driver
Nmp_x2_drv hpsb vss x2_drv_p vdd pmos_rvt l=20n nfin=24   $ as the hpsb driver, holds hpsb high
Nmn_x2_drv hpsb vss x2_drv_n vss nmos_rvt l=20n nfin=24   $ as the hpsb driver, off
Nmn_x2_drv_foot x2_drv_n vbn vss vss nmos_rvt l=20n nfin=192   $ as the hpsb driver
Nmp_x3_drv_head x3_drv_p vbp vdd vdd pmos_rvt l=20n nfin=192   $ as the hps_late driver
Nmp_x3_drv hps_late vdd x3_drv_p vdd pmos_rvt l=20n nfin=24   $ as the hps_late driver, off
Nmn_x3_drv hps_late vdd x3_drv_n vss nmos_rvt l=20n nfin=24   $ as the hps_late driver, holds hps_late low
Nmn_x3_drv_foot x3_drv_n vbn vss vss nmos_rvt l=20n nfin=192   $ as the hps_late driver
Nmp_x4_drv_head x4_drv_p vbp vdd vdd pmos_rvt l=20n nfin=192   $ as the hps_lateb driver
Nmp_x4_drv hps_lateb vss x4_drv_p vdd pmos_rvt l=20n nfin=24   $ as the hps_lateb driver, holds hps_lateb high
Nmn_x4_drv hps_lateb vss x4_drv_n vss nmos_rvt l=20n nfin=24   $ as the hps_lateb driver, off
Nmn_x4_drv_foot x4_drv_n vbn vss vss nmos_rvt l=20n nfin=192   $ as the hps_lateb driver

* wire loads
Cw_x1_drv_p x1_drv_p vss {wire_cap*cap_scale}
Cw_x1_drv_n x1_drv_n vss {wire_cap*cap_scale}
Cw_x2_drv_p x2_drv_p vss {wire_cap*cap_scale}
Cw_x2_drv_n x2_drv_n vss {wire_cap*cap_scale}
Cw_x3_drv_p x3_drv_p vss {wire_cap*cap_scale}
Cw_x3_drv_n x3_drv_n vss {wire_cap*cap_scale}
Cw_x4_drv_p x4_drv_p vss {wire_cap*cap_scale}
Cw_x4_drv_n x4_drv_n vss {wire_cap*cap_scale}
.ends hpsg_drivers
