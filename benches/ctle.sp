* CTLE boost, gain and bias in the lane's loads

* driver DC arrangement, 5 mA a side into 50 ohm back-termination
Vdd vdd 0 {vdd}
Vdrvp drvp 0 dc {vdd} ac 0.5
Vdrvn drvn 0 dc {vdd} ac -0.5
Rdrvp drvp padp 50
Rdrvn drvn padn 50
Itailp padp 0 5m
Itailn padn 0 5m

* receiver front end
xpad padp padn 0 rx_pad
xterm padp padn 0 rx_term
xctle padp padn dp dn nctle vdd 0 ctle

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
* bias point
op
let tail_vds_mv = 1000 * (v(xctle.srcp) + v(xctle.srcn)) / 2
let output_cm_mv = 1000 * (v(dp) + v(dn)) / 2
print tail_vds_mv output_cm_mv

* differential gain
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

* CPU of this run
shell python3 $ROOT/sim/cpu_time.py
.endc
.end
