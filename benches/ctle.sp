* CTLE boost, gain and bias of both stages in the lane's loads

* driver DC arrangement, 5 mA a side into 50 ohm back-termination
Vdd vdd 0 {vdd}
Vdrvp drvp 0 dc {vdd} ac 0.5
Vdrvn drvn 0 dc {vdd} ac -0.5
Rdrvp drvp padp 50
Rdrvn drvn padn 50
Itailp padp 0 5m
Itailn padn 0 5m

* boost code from the logic, rail levels, 8 dB code first
Vsel0 sel0 0 dc 0
Vsel1 sel1 0 dc 0
Eboost0 boost0 0 sel0 0 {vdd}
Eboost1 boost1 0 sel1 0 {vdd}

* receiver front end
xpad padp padn 0 rx_pad
xterm padp padn 0 rx_term
xctle padp padn c1p c1n nctle boost0 boost1 vdd 0 ctle
xctle2 c1p c1n dp dn nctle boost0 boost1 vdd 0 ctle2
Cw_c1p c1p 0 {0.15f*cap_scale}
Cw_c1n c1n 0 {0.15f*cap_scale}

* reference current through a real source impedance
Iref vdd iref 320u
Rref vdd iref 1meg
Cref vdd iref 10f
xbias iref nctle idac vdd 0 ibias
Ndac idac idac 0 0 nmos_rvt l=20n nfin=128

* samplers, one in evaluation and one in reset as with ck0 and ck180
Vck0 cksrc0 0 {vdd}
Vck180 cksrc180 0 0
Rck0 cksrc0 ck0 100
Rck180 cksrc180 ck180 100
xsa dp dn ck0 qa qab vdd 0 sampler
xsb dp dn ck180 qb qbb vdd 0 sampler

* cml2cmos on a ring bias line, with the generator's input load
Idac vdd vbn 100u
Rdac vdd vbn 1meg
Cdac vdd vbn 10f
Nvbn vbn vbn 0 0 nmos_rvt l=20n nfin=16
xc2c dp dn d db vbn vdd 0 cml2cmos
Cgend d 0 {2f*cap_scale}
Cgendb db 0 {2f*cap_scale}

.control
* bias point at the 8 dB code
op
let tail_vds_mv = 1000 * (v(xctle.srcp) + v(xctle.srcn)) / 2
let stage2_tail_vds_mv = 1000 * (v(xctle2.srcp) + v(xctle2.srcn)) / 2
let stage1_output_cm_mv = 1000 * (v(c1p) + v(c1n)) / 2
let output_cm_mv = 1000 * (v(dp) + v(dn)) / 2
print tail_vds_mv stage2_tail_vds_mv stage1_output_cm_mv output_cm_mv

* differential gain at the 8 dB code
ac dec 40 1e6 10e9
let gain_db = db((v(dp) - v(dn)) / (v(padp) - v(padn)))
let gain_dc = -999
let gain_4g = -999
meas ac gain_dc find gain_db at=10e6
meas ac gain_4g find gain_db at=4e9
let dc_gain_db = gain_dc
let boost_db = gain_4g - gain_dc
if gain_dc < -900
  let boost_db = -999
end
if gain_4g < -900
  let boost_db = -999
end
print dc_gain_db boost_db

* same at the 16 dB code
alter vsel0 dc = 1
alter vsel1 dc = 1
ac dec 40 1e6 10e9
let long_gain_db = db((v(dp) - v(dn)) / (v(padp) - v(padn)))
let long_gain_dc = -999
let long_gain_4g = -999
meas ac long_gain_dc find long_gain_db at=10e6
meas ac long_gain_4g find long_gain_db at=4e9
let long_dc_gain_db = long_gain_dc
let long_boost_db = long_gain_4g - long_gain_dc
if long_gain_dc < -900
  let long_boost_db = -999
end
if long_gain_4g < -900
  let long_boost_db = -999
end
print long_dc_gain_db long_boost_db

* CPU of this run
shell python3 $ROOT/sim/cpu_time.py
.endc
.end
