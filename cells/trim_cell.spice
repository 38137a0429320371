* Phase trim cell
.subckt trim_cell in out vbn vbp trim0 trim1 trim2 trim3 trim4 vdd vss params: wire_cap=0.15f

* Starved inverter
Nmp_head vp vbp vdd vdd pmos_rvt l=20n nfin=352   $ eleven ring cells' current, so that a unit of about 1 fF gives a 0.01 UI step
Nmp out in vp vdd pmos_rvt l=20n nfin=24   $ three ring-cell inputs on d, so the cml2cmos output slows by only about 3 ps
Nmn out in vn vss nmos_rvt l=20n nfin=24   $ as Nmp
Nmn_foot vn vbn vss vss nmos_rvt l=20n nfin=352   $ as the header

* Fixed load
Nmn_fix vss out vss vss nmos_rvt l=20n nfin=98   $ sets code 16 to the delay of the ring cell that this cell replaces
Nmp_fix vdd out vdd vdd pmos_rvt l=20n nfin=98   $ as Nmn_fix, loading the low half of the swing as Nmn_fix loads the high half

* Bit drivers
* They only hold static levels, so they are not starved. Each gets one fin for every unit it switches,
* because a line shared by more units on a weaker driver moved more with the output and gave its idle units
* less load, which made the steps at codes 8 and 16 a quarter of a step too large.
Nmp_off0 off0 trim0 vdd vdd pmos_rvt l=20n nfin=1   $ one fin, for the one unit of bit 0
Nmn_off0 off0 trim0 vss vss nmos_rvt l=20n nfin=1   $ one fin, for the one unit of bit 0
Nmp_on0 on0 off0 vdd vdd pmos_rvt l=20n nfin=1   $ one fin, for the one unit of bit 0
Nmn_on0 on0 off0 vss vss nmos_rvt l=20n nfin=1   $ one fin, for the one unit of bit 0
Nmp_off1 off1 trim1 vdd vdd pmos_rvt l=20n nfin=2   $ one fin a unit, as bit 0
Nmn_off1 off1 trim1 vss vss nmos_rvt l=20n nfin=2   $ one fin a unit, as bit 0
Nmp_on1 on1 off1 vdd vdd pmos_rvt l=20n nfin=2   $ one fin a unit, as bit 0
Nmn_on1 on1 off1 vss vss nmos_rvt l=20n nfin=2   $ one fin a unit, as bit 0
Nmp_off2 off2 trim2 vdd vdd pmos_rvt l=20n nfin=4   $ one fin a unit, as bit 0
Nmn_off2 off2 trim2 vss vss nmos_rvt l=20n nfin=4   $ one fin a unit, as bit 0
Nmp_on2 on2 off2 vdd vdd pmos_rvt l=20n nfin=4   $ one fin a unit, as bit 0
Nmn_on2 on2 off2 vss vss nmos_rvt l=20n nfin=4   $ one fin a unit, as bit 0
Nmp_off3 off3 trim3 vdd vdd pmos_rvt l=20n nfin=8   $ one fin a unit, as bit 0
Nmn_off3 off3 trim3 vss vss nmos_rvt l=20n nfin=8   $ one fin a unit, as bit 0
Nmp_on3 on3 off3 vdd vdd pmos_rvt l=20n nfin=8   $ one fin a unit, as bit 0
Nmn_on3 on3 off3 vss vss nmos_rvt l=20n nfin=8   $ one fin a unit, as bit 0
Nmp_off4 off4 trim4 vdd vdd pmos_rvt l=20n nfin=16   $ one fin a unit, as bit 0
Nmn_off4 off4 trim4 vss vss nmos_rvt l=20n nfin=16   $ one fin a unit, as bit 0
Nmp_on4 on4 off4 vdd vdd pmos_rvt l=20n nfin=16   $ one fin a unit, as bit 0
Nmn_on4 on4 off4 vss vss nmos_rvt l=20n nfin=16   $ one fin a unit, as bit 0

* Unit segments, 1, 2, 4, 8 and 16 to the bits
* Every unit is the same switch, load and net, so the bits weigh exactly 1, 2, 4, 8 and 16 units with
* their own wire loads, and no carry can step backwards. An idle unit is parked at vss, so that no
* load gate floats.
Nmn_su0_0 out on0 u0_0 vss nmos_rvt l=20n nfin=1   $ one fin, so an idle unit leaves little drain on the node
Nmp_su0_0 out off0 u0_0 vdd pmos_rvt l=20n nfin=1   $ as Nmn_su0_0, so both edges pass alike
Nmn_cu0_0 vss u0_0 vss vss nmos_rvt l=20n nfin=8   $ with its switch and wire about 1 fF, so the wire is a small part of the step
Nmp_cu0_0 vdd u0_0 vdd vdd pmos_rvt l=20n nfin=8   $ as Nmn_cu0_0, loading the low half of the swing
Nmn_pu0_0 u0_0 off0 vss vss nmos_rvt l=20n nfin=1   $ smallest device, it only holds an idle unit
Nmn_su1_0 out on1 u1_0 vss nmos_rvt l=20n nfin=1   $ as unit 0
Nmp_su1_0 out off1 u1_0 vdd pmos_rvt l=20n nfin=1   $ as unit 0
Nmn_cu1_0 vss u1_0 vss vss nmos_rvt l=20n nfin=8   $ as unit 0
Nmp_cu1_0 vdd u1_0 vdd vdd pmos_rvt l=20n nfin=8   $ as unit 0
Nmn_pu1_0 u1_0 off1 vss vss nmos_rvt l=20n nfin=1   $ as unit 0
Nmn_su1_1 out on1 u1_1 vss nmos_rvt l=20n nfin=1   $ as unit 0
Nmp_su1_1 out off1 u1_1 vdd pmos_rvt l=20n nfin=1   $ as unit 0
Nmn_cu1_1 vss u1_1 vss vss nmos_rvt l=20n nfin=8   $ as unit 0
Nmp_cu1_1 vdd u1_1 vdd vdd pmos_rvt l=20n nfin=8   $ as unit 0
Nmn_pu1_1 u1_1 off1 vss vss nmos_rvt l=20n nfin=1   $ as unit 0
Nmn_su2_0 out on2 u2_0 vss nmos_rvt l=20n nfin=1   $ as unit 0
Nmp_su2_0 out off2 u2_0 vdd pmos_rvt l=20n nfin=1   $ as unit 0
Nmn_cu2_0 vss u2_0 vss vss nmos_rvt l=20n nfin=8   $ as unit 0
Nmp_cu2_0 vdd u2_0 vdd vdd pmos_rvt l=20n nfin=8   $ as unit 0
Nmn_pu2_0 u2_0 off2 vss vss nmos_rvt l=20n nfin=1   $ as unit 0
Nmn_su2_1 out on2 u2_1 vss nmos_rvt l=20n nfin=1   $ as unit 0
Nmp_su2_1 out off2 u2_1 vdd pmos_rvt l=20n nfin=1   $ as unit 0
Nmn_cu2_1 vss u2_1 vss vss nmos_rvt l=20n nfin=8   $ as unit 0
Nmp_cu2_1 vdd u2_1 vdd vdd pmos_rvt l=20n nfin=8   $ as unit 0
Nmn_pu2_1 u2_1 off2 vss vss nmos_rvt l=20n nfin=1   $ as unit 0
Nmn_su2_2 out on2 u2_2 vss nmos_rvt l=20n nfin=1   $ as unit 0
Nmp_su2_2 out off2 u2_2 vdd pmos_rvt l=20n nfin=1   $ as unit 0
Nmn_cu2_2 vss u2_2 vss vss nmos_rvt l=20n nfin=8   $ as unit 0
Nmp_cu2_2 vdd u2_2 vdd vdd pmos_rvt l=20n nfin=8   $ as unit 0
Nmn_pu2_2 u2_2 off2 vss vss nmos_rvt l=20n nfin=1   $ as unit 0
Nmn_su2_3 out on2 u2_3 vss nmos_rvt l=20n nfin=1   $ as unit 0
Nmp_su2_3 out off2 u2_3 vdd pmos_rvt l=20n nfin=1   $ as unit 0
Nmn_cu2_3 vss u2_3 vss vss nmos_rvt l=20n nfin=8   $ as unit 0
Nmp_cu2_3 vdd u2_3 vdd vdd pmos_rvt l=20n nfin=8   $ as unit 0
Nmn_pu2_3 u2_3 off2 vss vss nmos_rvt l=20n nfin=1   $ as unit 0
Nmn_su3_0 out on3 u3_0 vss nmos_rvt l=20n nfin=1   $ as unit 0
Nmp_su3_0 out off3 u3_0 vdd pmos_rvt l=20n nfin=1   $ as unit 0
Nmn_cu3_0 vss u3_0 vss vss nmos_rvt l=20n nfin=8   $ as unit 0
Nmp_cu3_0 vdd u3_0 vdd vdd pmos_rvt l=20n nfin=8   $ as unit 0
Nmn_pu3_0 u3_0 off3 vss vss nmos_rvt l=20n nfin=1   $ as unit 0
Nmn_su3_1 out on3 u3_1 vss nmos_rvt l=20n nfin=1   $ as unit 0
Nmp_su3_1 out off3 u3_1 vdd pmos_rvt l=20n nfin=1   $ as unit 0
Nmn_cu3_1 vss u3_1 vss vss nmos_rvt l=20n nfin=8   $ as unit 0
Nmp_cu3_1 vdd u3_1 vdd vdd pmos_rvt l=20n nfin=8   $ as unit 0
Nmn_pu3_1 u3_1 off3 vss vss nmos_rvt l=20n nfin=1   $ as unit 0
Nmn_su3_2 out on3 u3_2 vss nmos_rvt l=20n nfin=1   $ as unit 0
Nmp_su3_2 out off3 u3_2 vdd pmos_rvt l=20n nfin=1   $ as unit 0
Nmn_cu3_2 vss u3_2 vss vss nmos_rvt l=20n nfin=8   $ as unit 0
Nmp_cu3_2 vdd u3_2 vdd vdd pmos_rvt l=20n nfin=8   $ as unit 0
Nmn_pu3_2 u3_2 off3 vss vss nmos_rvt l=20n nfin=1   $ as unit 0
Nmn_su3_3 out on3 u3_3 vss nmos_rvt l=20n nfin=1   $ as unit 0
Nmp_su3_3 out off3 u3_3 vdd pmos_rvt l=20n nfin=1   $ as unit 0
Nmn_cu3_3 vss u3_3 vss vss nmos_rvt l=20n nfin=8   $ as unit 0
Nmp_cu3_3 vdd u3_3 vdd vdd pmos_rvt l=20n nfin=8   $ as unit 0
Nmn_pu3_3 u3_3 off3 vss vss nmos_rvt l=20n nfin=1   $ as unit 0
Nmn_su3_4 out on3 u3_4 vss nmos_rvt l=20n nfin=1   $ as unit 0
Nmp_su3_4 out off3 u3_4 vdd pmos_rvt l=20n nfin=1   $ as unit 0
Nmn_cu3_4 vss u3_4 vss vss nmos_rvt l=20n nfin=8   $ as unit 0
Nmp_cu3_4 vdd u3_4 vdd vdd pmos_rvt l=20n nfin=8   $ as unit 0
Nmn_pu3_4 u3_4 off3 vss vss nmos_rvt l=20n nfin=1   $ as unit 0
Nmn_su3_5 out on3 u3_5 vss nmos_rvt l=20n nfin=1   $ as unit 0
Nmp_su3_5 out off3 u3_5 vdd pmos_rvt l=20n nfin=1   $ as unit 0
Nmn_cu3_5 vss u3_5 vss vss nmos_rvt l=20n nfin=8   $ as unit 0
Nmp_cu3_5 vdd u3_5 vdd vdd pmos_rvt l=20n nfin=8   $ as unit 0
Nmn_pu3_5 u3_5 off3 vss vss nmos_rvt l=20n nfin=1   $ as unit 0
Nmn_su3_6 out on3 u3_6 vss nmos_rvt l=20n nfin=1   $ as unit 0
Nmp_su3_6 out off3 u3_6 vdd pmos_rvt l=20n nfin=1   $ as unit 0
Nmn_cu3_6 vss u3_6 vss vss nmos_rvt l=20n nfin=8   $ as unit 0
Nmp_cu3_6 vdd u3_6 vdd vdd pmos_rvt l=20n nfin=8   $ as unit 0
Nmn_pu3_6 u3_6 off3 vss vss nmos_rvt l=20n nfin=1   $ as unit 0
Nmn_su3_7 out on3 u3_7 vss nmos_rvt l=20n nfin=1   $ as unit 0
Nmp_su3_7 out off3 u3_7 vdd pmos_rvt l=20n nfin=1   $ as unit 0
Nmn_cu3_7 vss u3_7 vss vss nmos_rvt l=20n nfin=8   $ as unit 0
Nmp_cu3_7 vdd u3_7 vdd vdd pmos_rvt l=20n nfin=8   $ as unit 0
Nmn_pu3_7 u3_7 off3 vss vss nmos_rvt l=20n nfin=1   $ as unit 0
Nmn_su4_0 out on4 u4_0 vss nmos_rvt l=20n nfin=1   $ as unit 0
Nmp_su4_0 out off4 u4_0 vdd pmos_rvt l=20n nfin=1   $ as unit 0
Nmn_cu4_0 vss u4_0 vss vss nmos_rvt l=20n nfin=8   $ as unit 0
Nmp_cu4_0 vdd u4_0 vdd vdd pmos_rvt l=20n nfin=8   $ as unit 0
Nmn_pu4_0 u4_0 off4 vss vss nmos_rvt l=20n nfin=1   $ as unit 0
Nmn_su4_1 out on4 u4_1 vss nmos_rvt l=20n nfin=1   $ as unit 0
Nmp_su4_1 out off4 u4_1 vdd pmos_rvt l=20n nfin=1   $ as unit 0
Nmn_cu4_1 vss u4_1 vss vss nmos_rvt l=20n nfin=8   $ as unit 0
Nmp_cu4_1 vdd u4_1 vdd vdd pmos_rvt l=20n nfin=8   $ as unit 0
Nmn_pu4_1 u4_1 off4 vss vss nmos_rvt l=20n nfin=1   $ as unit 0
Nmn_su4_2 out on4 u4_2 vss nmos_rvt l=20n nfin=1   $ as unit 0
Nmp_su4_2 out off4 u4_2 vdd pmos_rvt l=20n nfin=1   $ as unit 0
Nmn_cu4_2 vss u4_2 vss vss nmos_rvt l=20n nfin=8   $ as unit 0
Nmp_cu4_2 vdd u4_2 vdd vdd pmos_rvt l=20n nfin=8   $ as unit 0
Nmn_pu4_2 u4_2 off4 vss vss nmos_rvt l=20n nfin=1   $ as unit 0
Nmn_su4_3 out on4 u4_3 vss nmos_rvt l=20n nfin=1   $ as unit 0
Nmp_su4_3 out off4 u4_3 vdd pmos_rvt l=20n nfin=1   $ as unit 0
Nmn_cu4_3 vss u4_3 vss vss nmos_rvt l=20n nfin=8   $ as unit 0
Nmp_cu4_3 vdd u4_3 vdd vdd pmos_rvt l=20n nfin=8   $ as unit 0
Nmn_pu4_3 u4_3 off4 vss vss nmos_rvt l=20n nfin=1   $ as unit 0
Nmn_su4_4 out on4 u4_4 vss nmos_rvt l=20n nfin=1   $ as unit 0
Nmp_su4_4 out off4 u4_4 vdd pmos_rvt l=20n nfin=1   $ as unit 0
Nmn_cu4_4 vss u4_4 vss vss nmos_rvt l=20n nfin=8   $ as unit 0
Nmp_cu4_4 vdd u4_4 vdd vdd pmos_rvt l=20n nfin=8   $ as unit 0
Nmn_pu4_4 u4_4 off4 vss vss nmos_rvt l=20n nfin=1   $ as unit 0
Nmn_su4_5 out on4 u4_5 vss nmos_rvt l=20n nfin=1   $ as unit 0
Nmp_su4_5 out off4 u4_5 vdd pmos_rvt l=20n nfin=1   $ as unit 0
Nmn_cu4_5 vss u4_5 vss vss nmos_rvt l=20n nfin=8   $ as unit 0
Nmp_cu4_5 vdd u4_5 vdd vdd pmos_rvt l=20n nfin=8   $ as unit 0
Nmn_pu4_5 u4_5 off4 vss vss nmos_rvt l=20n nfin=1   $ as unit 0
Nmn_su4_6 out on4 u4_6 vss nmos_rvt l=20n nfin=1   $ as unit 0
Nmp_su4_6 out off4 u4_6 vdd pmos_rvt l=20n nfin=1   $ as unit 0
Nmn_cu4_6 vss u4_6 vss vss nmos_rvt l=20n nfin=8   $ as unit 0
Nmp_cu4_6 vdd u4_6 vdd vdd pmos_rvt l=20n nfin=8   $ as unit 0
Nmn_pu4_6 u4_6 off4 vss vss nmos_rvt l=20n nfin=1   $ as unit 0
Nmn_su4_7 out on4 u4_7 vss nmos_rvt l=20n nfin=1   $ as unit 0
Nmp_su4_7 out off4 u4_7 vdd pmos_rvt l=20n nfin=1   $ as unit 0
Nmn_cu4_7 vss u4_7 vss vss nmos_rvt l=20n nfin=8   $ as unit 0
Nmp_cu4_7 vdd u4_7 vdd vdd pmos_rvt l=20n nfin=8   $ as unit 0
Nmn_pu4_7 u4_7 off4 vss vss nmos_rvt l=20n nfin=1   $ as unit 0
Nmn_su4_8 out on4 u4_8 vss nmos_rvt l=20n nfin=1   $ as unit 0
Nmp_su4_8 out off4 u4_8 vdd pmos_rvt l=20n nfin=1   $ as unit 0
Nmn_cu4_8 vss u4_8 vss vss nmos_rvt l=20n nfin=8   $ as unit 0
Nmp_cu4_8 vdd u4_8 vdd vdd pmos_rvt l=20n nfin=8   $ as unit 0
Nmn_pu4_8 u4_8 off4 vss vss nmos_rvt l=20n nfin=1   $ as unit 0
Nmn_su4_9 out on4 u4_9 vss nmos_rvt l=20n nfin=1   $ as unit 0
Nmp_su4_9 out off4 u4_9 vdd pmos_rvt l=20n nfin=1   $ as unit 0
Nmn_cu4_9 vss u4_9 vss vss nmos_rvt l=20n nfin=8   $ as unit 0
Nmp_cu4_9 vdd u4_9 vdd vdd pmos_rvt l=20n nfin=8   $ as unit 0
Nmn_pu4_9 u4_9 off4 vss vss nmos_rvt l=20n nfin=1   $ as unit 0
Nmn_su4_10 out on4 u4_10 vss nmos_rvt l=20n nfin=1   $ as unit 0
Nmp_su4_10 out off4 u4_10 vdd pmos_rvt l=20n nfin=1   $ as unit 0
Nmn_cu4_10 vss u4_10 vss vss nmos_rvt l=20n nfin=8   $ as unit 0
Nmp_cu4_10 vdd u4_10 vdd vdd pmos_rvt l=20n nfin=8   $ as unit 0
Nmn_pu4_10 u4_10 off4 vss vss nmos_rvt l=20n nfin=1   $ as unit 0
Nmn_su4_11 out on4 u4_11 vss nmos_rvt l=20n nfin=1   $ as unit 0
Nmp_su4_11 out off4 u4_11 vdd pmos_rvt l=20n nfin=1   $ as unit 0
Nmn_cu4_11 vss u4_11 vss vss nmos_rvt l=20n nfin=8   $ as unit 0
Nmp_cu4_11 vdd u4_11 vdd vdd pmos_rvt l=20n nfin=8   $ as unit 0
Nmn_pu4_11 u4_11 off4 vss vss nmos_rvt l=20n nfin=1   $ as unit 0
Nmn_su4_12 out on4 u4_12 vss nmos_rvt l=20n nfin=1   $ as unit 0
Nmp_su4_12 out off4 u4_12 vdd pmos_rvt l=20n nfin=1   $ as unit 0
Nmn_cu4_12 vss u4_12 vss vss nmos_rvt l=20n nfin=8   $ as unit 0
Nmp_cu4_12 vdd u4_12 vdd vdd pmos_rvt l=20n nfin=8   $ as unit 0
Nmn_pu4_12 u4_12 off4 vss vss nmos_rvt l=20n nfin=1   $ as unit 0
Nmn_su4_13 out on4 u4_13 vss nmos_rvt l=20n nfin=1   $ as unit 0
Nmp_su4_13 out off4 u4_13 vdd pmos_rvt l=20n nfin=1   $ as unit 0
Nmn_cu4_13 vss u4_13 vss vss nmos_rvt l=20n nfin=8   $ as unit 0
Nmp_cu4_13 vdd u4_13 vdd vdd pmos_rvt l=20n nfin=8   $ as unit 0
Nmn_pu4_13 u4_13 off4 vss vss nmos_rvt l=20n nfin=1   $ as unit 0
Nmn_su4_14 out on4 u4_14 vss nmos_rvt l=20n nfin=1   $ as unit 0
Nmp_su4_14 out off4 u4_14 vdd pmos_rvt l=20n nfin=1   $ as unit 0
Nmn_cu4_14 vss u4_14 vss vss nmos_rvt l=20n nfin=8   $ as unit 0
Nmp_cu4_14 vdd u4_14 vdd vdd pmos_rvt l=20n nfin=8   $ as unit 0
Nmn_pu4_14 u4_14 off4 vss vss nmos_rvt l=20n nfin=1   $ as unit 0
Nmn_su4_15 out on4 u4_15 vss nmos_rvt l=20n nfin=1   $ as unit 0
Nmp_su4_15 out off4 u4_15 vdd pmos_rvt l=20n nfin=1   $ as unit 0
Nmn_cu4_15 vss u4_15 vss vss nmos_rvt l=20n nfin=8   $ as unit 0
Nmp_cu4_15 vdd u4_15 vdd vdd pmos_rvt l=20n nfin=8   $ as unit 0
Nmn_pu4_15 u4_15 off4 vss vss nmos_rvt l=20n nfin=1   $ as unit 0

* Local wires
Cw_vp vp vss {wire_cap*cap_scale}
Cw_vn vn vss {wire_cap*cap_scale}
Cw_off0 off0 vss {wire_cap*cap_scale}
Cw_on0 on0 vss {wire_cap*cap_scale}
Cw_off1 off1 vss {wire_cap*cap_scale}
Cw_on1 on1 vss {wire_cap*cap_scale}
Cw_off2 off2 vss {wire_cap*cap_scale}
Cw_on2 on2 vss {wire_cap*cap_scale}
Cw_off3 off3 vss {wire_cap*cap_scale}
Cw_on3 on3 vss {wire_cap*cap_scale}
Cw_off4 off4 vss {wire_cap*cap_scale}
Cw_on4 on4 vss {wire_cap*cap_scale}
Cw_u0_0 u0_0 vss {wire_cap*cap_scale}
Cw_u1_0 u1_0 vss {wire_cap*cap_scale}
Cw_u1_1 u1_1 vss {wire_cap*cap_scale}
Cw_u2_0 u2_0 vss {wire_cap*cap_scale}
Cw_u2_1 u2_1 vss {wire_cap*cap_scale}
Cw_u2_2 u2_2 vss {wire_cap*cap_scale}
Cw_u2_3 u2_3 vss {wire_cap*cap_scale}
Cw_u3_0 u3_0 vss {wire_cap*cap_scale}
Cw_u3_1 u3_1 vss {wire_cap*cap_scale}
Cw_u3_2 u3_2 vss {wire_cap*cap_scale}
Cw_u3_3 u3_3 vss {wire_cap*cap_scale}
Cw_u3_4 u3_4 vss {wire_cap*cap_scale}
Cw_u3_5 u3_5 vss {wire_cap*cap_scale}
Cw_u3_6 u3_6 vss {wire_cap*cap_scale}
Cw_u3_7 u3_7 vss {wire_cap*cap_scale}
Cw_u4_0 u4_0 vss {wire_cap*cap_scale}
Cw_u4_1 u4_1 vss {wire_cap*cap_scale}
Cw_u4_2 u4_2 vss {wire_cap*cap_scale}
Cw_u4_3 u4_3 vss {wire_cap*cap_scale}
Cw_u4_4 u4_4 vss {wire_cap*cap_scale}
Cw_u4_5 u4_5 vss {wire_cap*cap_scale}
Cw_u4_6 u4_6 vss {wire_cap*cap_scale}
Cw_u4_7 u4_7 vss {wire_cap*cap_scale}
Cw_u4_8 u4_8 vss {wire_cap*cap_scale}
Cw_u4_9 u4_9 vss {wire_cap*cap_scale}
Cw_u4_10 u4_10 vss {wire_cap*cap_scale}
Cw_u4_11 u4_11 vss {wire_cap*cap_scale}
Cw_u4_12 u4_12 vss {wire_cap*cap_scale}
Cw_u4_13 u4_13 vss {wire_cap*cap_scale}
Cw_u4_14 u4_14 vss {wire_cap*cap_scale}
Cw_u4_15 u4_15 vss {wire_cap*cap_scale}
.ends trim_cell
