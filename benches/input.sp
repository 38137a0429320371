* Differential return loss at the pad

* driver DC arrangement with a 100 ohm differential port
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
xctle padp padn c1p c1n nctle boost0 boost1 vdd 0 ctle
xctle2 c1p c1n dp dn nctle boost0 boost1 vdd 0 ctle2
Cw_c1p c1p 0 {0.15f*cap_scale}
Cw_c1n c1n 0 {0.15f*cap_scale}

* boost code of the specification's host channel
Vboost0 boost0 0 0
Vboost1 boost1 0 0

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

* cml2cmos on a ring bias line
Idac vdd vbn 100u
Rdac vdd vbn 1meg
Cdac vdd vbn 10f
Nvbn vbn vbn 0 0 nmos_rvt l=20n nfin=16
xc2c dp dn d db vbn vdd 0 cml2cmos
Cgend d 0 {2f*cap_scale}
Cgendb db 0 {2f*cap_scale}

.control
op
let pad_cm_mv = 1000 * (v(padp) + v(padn)) / 2
print pad_cm_mv

* S11dd from the pad voltage, with 1 V differential behind 100 ohm
ac dec 50 100e6 4e9
let s11 = 2 * (v(padp) - v(padn)) - 1
let loss_db = -db(s11)
let worst = -999
meas ac worst min loss_db from=100e6 to=4e9
let return_loss_db = worst
print return_loss_db

* CPU of this run
shell python3 $ROOT/sim/cpu_time.py
.endc
.end
