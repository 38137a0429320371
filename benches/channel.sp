Host channel insertion loss at 4 GHz
.include benches/channel.spice

* Driver ports of 50 ohm a side, back-terminated to the receiver's supply as in the lane
Vsp sp 0 dc {vdd} ac 1
Vsn sn 0 dc {vdd} ac 1 180
Rsp sp inp 50
Rsn sn inn 50
Itailp inp 0 5m
Itailn inn 0 5m
Xchannel inp inn outp outn channel

* Receiver ports of 50 ohm a side to a decoupled centre tap, as the termination
Rlp outp ct 50
Rln outn ct 50
Cct ct 0 1u

* Long host channel between the same ports
Vlsp lsp 0 dc {vdd} ac 1
Vlsn lsn 0 dc {vdd} ac 1 180
Rlsp lsp linp 50
Rlsn lsn linn 50
Iltailp linp 0 5m
Iltailn linn 0 5m
Xlong linp linn loutp loutn channel_long
Rllp loutp lct 50
Rlln loutn lct 50
Clct lct 0 1u

.control
ac lin 1 4e9 4e9

* Read S21dd as the output voltage, since the incident wave is half the 2 V source
let loss_4ghz_db = -db(v(outp) - v(outn))
let long_loss_4ghz_db = -db(v(loutp) - v(loutn))
print loss_4ghz_db long_loss_4ghz_db

* CPU of this run
shell python3 $ROOT/sim/cpu_time.py
.endc
.end
