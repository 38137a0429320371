Host channel insertion loss at 4 GHz
.include benches/channel.spice

* Differential ports of 100 ohm
Vsp sp 0 dc 0 ac 1
Vsn sn 0 dc 0 ac 1 180
Rsp sp inp 50
Rsn sn inn 50
Xchannel inp inn outp outn channel
Rlp outp 0 50
Rln outn 0 50

.control
ac lin 1 4e9 4e9

* Read S21dd as the output voltage, since the incident wave is half the 2 V source
let loss_4ghz_db = -db(v(outp) - v(outn))
print loss_4ghz_db
.endc
.end
