* Eight-bit flop demux
.subckt demux d clk wck q0 q1 q2 q3 q4 q5 q6 q7 vdd vss params: wire_cap=0.15f

* clock phases for the shift register
Nnckn ckn clk vss vss nmos_rvt l=20n nfin=4   $ drives 32 gate fins of the shift register
Npckn ckn clk vdd vdd pmos_rvt l=20n nfin=5   $ near balanced with the nmos
Nnckp ckp ckn vss vss nmos_rvt l=20n nfin=4   $ same load as ckn
Npckp ckp ckn vdd vdd pmos_rvt l=20n nfin=5   $ near balanced with the nmos

* clock phases for the word register
Nnwkn wkn wck vss vss nmos_rvt l=20n nfin=3   $ drives 32 gate fins of the word register
Npwkn wkn wck vdd vdd pmos_rvt l=20n nfin=4   $ near balanced with the nmos
Nnwkp wkp wkn vss vss nmos_rvt l=20n nfin=3   $ same load as wkn
Npwkp wkp wkn vdd vdd pmos_rvt l=20n nfin=4   $ near balanced with the nmos

* shift register bit 0
Nnsh0_i d ckn sh0_a vss nmos_rvt l=20n nfin=2   $ input gate, settles the master within a few ps
Npsh0_i d ckp sh0_a vdd pmos_rvt l=20n nfin=2   $ input gate, settles the master within a few ps
Nnsh0_m sh0_b sh0_a vss vss nmos_rvt l=20n nfin=1   $ minimum, loads only the slave gate
Npsh0_m sh0_b sh0_a vdd vdd pmos_rvt l=20n nfin=1   $ minimum, loads only the slave gate
Nnsh0_mk sh0_fa sh0_b vss vss nmos_rvt l=20n nfin=1   $ minimum, clocked feedback only
Npsh0_mk sh0_fa sh0_b vdd vdd pmos_rvt l=20n nfin=1   $ minimum, clocked feedback only
Nnsh0_mf sh0_fa ckp sh0_a vss nmos_rvt l=20n nfin=1   $ minimum, clocked feedback only
Npsh0_mf sh0_fa ckn sh0_a vdd pmos_rvt l=20n nfin=1   $ minimum, clocked feedback only
Nnsh0_s sh0_b ckp sh0_c vss nmos_rvt l=20n nfin=2   $ slave gate, charges the output gate quickly
Npsh0_s sh0_b ckn sh0_c vdd pmos_rvt l=20n nfin=2   $ slave gate, charges the output gate quickly
Nnsh0_o s0 sh0_c vss vss nmos_rvt l=20n nfin=2   $ drives the next bit and a word register input
Npsh0_o s0 sh0_c vdd vdd pmos_rvt l=20n nfin=2   $ drives the next bit and a word register input
Nnsh0_sk sh0_fc s0 vss vss nmos_rvt l=20n nfin=1   $ minimum, clocked feedback only
Npsh0_sk sh0_fc s0 vdd vdd pmos_rvt l=20n nfin=1   $ minimum, clocked feedback only
Nnsh0_sf sh0_fc ckn sh0_c vss nmos_rvt l=20n nfin=1   $ minimum, clocked feedback only
Npsh0_sf sh0_fc ckp sh0_c vdd pmos_rvt l=20n nfin=1   $ minimum, clocked feedback only

* shift register bit 1
Nnsh1_i s0 ckn sh1_a vss nmos_rvt l=20n nfin=2   $ input gate, settles the master within a few ps
Npsh1_i s0 ckp sh1_a vdd pmos_rvt l=20n nfin=2   $ input gate, settles the master within a few ps
Nnsh1_m sh1_b sh1_a vss vss nmos_rvt l=20n nfin=1   $ minimum, loads only the slave gate
Npsh1_m sh1_b sh1_a vdd vdd pmos_rvt l=20n nfin=1   $ minimum, loads only the slave gate
Nnsh1_mk sh1_fa sh1_b vss vss nmos_rvt l=20n nfin=1   $ minimum, clocked feedback only
Npsh1_mk sh1_fa sh1_b vdd vdd pmos_rvt l=20n nfin=1   $ minimum, clocked feedback only
Nnsh1_mf sh1_fa ckp sh1_a vss nmos_rvt l=20n nfin=1   $ minimum, clocked feedback only
Npsh1_mf sh1_fa ckn sh1_a vdd pmos_rvt l=20n nfin=1   $ minimum, clocked feedback only
Nnsh1_s sh1_b ckp sh1_c vss nmos_rvt l=20n nfin=2   $ slave gate, charges the output gate quickly
Npsh1_s sh1_b ckn sh1_c vdd pmos_rvt l=20n nfin=2   $ slave gate, charges the output gate quickly
Nnsh1_o s1 sh1_c vss vss nmos_rvt l=20n nfin=2   $ drives the next bit and a word register input
Npsh1_o s1 sh1_c vdd vdd pmos_rvt l=20n nfin=2   $ drives the next bit and a word register input
Nnsh1_sk sh1_fc s1 vss vss nmos_rvt l=20n nfin=1   $ minimum, clocked feedback only
Npsh1_sk sh1_fc s1 vdd vdd pmos_rvt l=20n nfin=1   $ minimum, clocked feedback only
Nnsh1_sf sh1_fc ckn sh1_c vss nmos_rvt l=20n nfin=1   $ minimum, clocked feedback only
Npsh1_sf sh1_fc ckp sh1_c vdd pmos_rvt l=20n nfin=1   $ minimum, clocked feedback only

* shift register bit 2
Nnsh2_i s1 ckn sh2_a vss nmos_rvt l=20n nfin=2   $ input gate, settles the master within a few ps
Npsh2_i s1 ckp sh2_a vdd pmos_rvt l=20n nfin=2   $ input gate, settles the master within a few ps
Nnsh2_m sh2_b sh2_a vss vss nmos_rvt l=20n nfin=1   $ minimum, loads only the slave gate
Npsh2_m sh2_b sh2_a vdd vdd pmos_rvt l=20n nfin=1   $ minimum, loads only the slave gate
Nnsh2_mk sh2_fa sh2_b vss vss nmos_rvt l=20n nfin=1   $ minimum, clocked feedback only
Npsh2_mk sh2_fa sh2_b vdd vdd pmos_rvt l=20n nfin=1   $ minimum, clocked feedback only
Nnsh2_mf sh2_fa ckp sh2_a vss nmos_rvt l=20n nfin=1   $ minimum, clocked feedback only
Npsh2_mf sh2_fa ckn sh2_a vdd pmos_rvt l=20n nfin=1   $ minimum, clocked feedback only
Nnsh2_s sh2_b ckp sh2_c vss nmos_rvt l=20n nfin=2   $ slave gate, charges the output gate quickly
Npsh2_s sh2_b ckn sh2_c vdd pmos_rvt l=20n nfin=2   $ slave gate, charges the output gate quickly
Nnsh2_o s2 sh2_c vss vss nmos_rvt l=20n nfin=2   $ drives the next bit and a word register input
Npsh2_o s2 sh2_c vdd vdd pmos_rvt l=20n nfin=2   $ drives the next bit and a word register input
Nnsh2_sk sh2_fc s2 vss vss nmos_rvt l=20n nfin=1   $ minimum, clocked feedback only
Npsh2_sk sh2_fc s2 vdd vdd pmos_rvt l=20n nfin=1   $ minimum, clocked feedback only
Nnsh2_sf sh2_fc ckn sh2_c vss nmos_rvt l=20n nfin=1   $ minimum, clocked feedback only
Npsh2_sf sh2_fc ckp sh2_c vdd pmos_rvt l=20n nfin=1   $ minimum, clocked feedback only

* shift register bit 3
Nnsh3_i s2 ckn sh3_a vss nmos_rvt l=20n nfin=2   $ input gate, settles the master within a few ps
Npsh3_i s2 ckp sh3_a vdd pmos_rvt l=20n nfin=2   $ input gate, settles the master within a few ps
Nnsh3_m sh3_b sh3_a vss vss nmos_rvt l=20n nfin=1   $ minimum, loads only the slave gate
Npsh3_m sh3_b sh3_a vdd vdd pmos_rvt l=20n nfin=1   $ minimum, loads only the slave gate
Nnsh3_mk sh3_fa sh3_b vss vss nmos_rvt l=20n nfin=1   $ minimum, clocked feedback only
Npsh3_mk sh3_fa sh3_b vdd vdd pmos_rvt l=20n nfin=1   $ minimum, clocked feedback only
Nnsh3_mf sh3_fa ckp sh3_a vss nmos_rvt l=20n nfin=1   $ minimum, clocked feedback only
Npsh3_mf sh3_fa ckn sh3_a vdd pmos_rvt l=20n nfin=1   $ minimum, clocked feedback only
Nnsh3_s sh3_b ckp sh3_c vss nmos_rvt l=20n nfin=2   $ slave gate, charges the output gate quickly
Npsh3_s sh3_b ckn sh3_c vdd pmos_rvt l=20n nfin=2   $ slave gate, charges the output gate quickly
Nnsh3_o s3 sh3_c vss vss nmos_rvt l=20n nfin=2   $ drives the next bit and a word register input
Npsh3_o s3 sh3_c vdd vdd pmos_rvt l=20n nfin=2   $ drives the next bit and a word register input
Nnsh3_sk sh3_fc s3 vss vss nmos_rvt l=20n nfin=1   $ minimum, clocked feedback only
Npsh3_sk sh3_fc s3 vdd vdd pmos_rvt l=20n nfin=1   $ minimum, clocked feedback only
Nnsh3_sf sh3_fc ckn sh3_c vss nmos_rvt l=20n nfin=1   $ minimum, clocked feedback only
Npsh3_sf sh3_fc ckp sh3_c vdd pmos_rvt l=20n nfin=1   $ minimum, clocked feedback only

* shift register bit 4
Nnsh4_i s3 ckn sh4_a vss nmos_rvt l=20n nfin=2   $ input gate, settles the master within a few ps
Npsh4_i s3 ckp sh4_a vdd pmos_rvt l=20n nfin=2   $ input gate, settles the master within a few ps
Nnsh4_m sh4_b sh4_a vss vss nmos_rvt l=20n nfin=1   $ minimum, loads only the slave gate
Npsh4_m sh4_b sh4_a vdd vdd pmos_rvt l=20n nfin=1   $ minimum, loads only the slave gate
Nnsh4_mk sh4_fa sh4_b vss vss nmos_rvt l=20n nfin=1   $ minimum, clocked feedback only
Npsh4_mk sh4_fa sh4_b vdd vdd pmos_rvt l=20n nfin=1   $ minimum, clocked feedback only
Nnsh4_mf sh4_fa ckp sh4_a vss nmos_rvt l=20n nfin=1   $ minimum, clocked feedback only
Npsh4_mf sh4_fa ckn sh4_a vdd pmos_rvt l=20n nfin=1   $ minimum, clocked feedback only
Nnsh4_s sh4_b ckp sh4_c vss nmos_rvt l=20n nfin=2   $ slave gate, charges the output gate quickly
Npsh4_s sh4_b ckn sh4_c vdd pmos_rvt l=20n nfin=2   $ slave gate, charges the output gate quickly
Nnsh4_o s4 sh4_c vss vss nmos_rvt l=20n nfin=2   $ drives the next bit and a word register input
Npsh4_o s4 sh4_c vdd vdd pmos_rvt l=20n nfin=2   $ drives the next bit and a word register input
Nnsh4_sk sh4_fc s4 vss vss nmos_rvt l=20n nfin=1   $ minimum, clocked feedback only
Npsh4_sk sh4_fc s4 vdd vdd pmos_rvt l=20n nfin=1   $ minimum, clocked feedback only
Nnsh4_sf sh4_fc ckn sh4_c vss nmos_rvt l=20n nfin=1   $ minimum, clocked feedback only
Npsh4_sf sh4_fc ckp sh4_c vdd pmos_rvt l=20n nfin=1   $ minimum, clocked feedback only

* shift register bit 5
Nnsh5_i s4 ckn sh5_a vss nmos_rvt l=20n nfin=2   $ input gate, settles the master within a few ps
Npsh5_i s4 ckp sh5_a vdd pmos_rvt l=20n nfin=2   $ input gate, settles the master within a few ps
Nnsh5_m sh5_b sh5_a vss vss nmos_rvt l=20n nfin=1   $ minimum, loads only the slave gate
Npsh5_m sh5_b sh5_a vdd vdd pmos_rvt l=20n nfin=1   $ minimum, loads only the slave gate
Nnsh5_mk sh5_fa sh5_b vss vss nmos_rvt l=20n nfin=1   $ minimum, clocked feedback only
Npsh5_mk sh5_fa sh5_b vdd vdd pmos_rvt l=20n nfin=1   $ minimum, clocked feedback only
Nnsh5_mf sh5_fa ckp sh5_a vss nmos_rvt l=20n nfin=1   $ minimum, clocked feedback only
Npsh5_mf sh5_fa ckn sh5_a vdd pmos_rvt l=20n nfin=1   $ minimum, clocked feedback only
Nnsh5_s sh5_b ckp sh5_c vss nmos_rvt l=20n nfin=2   $ slave gate, charges the output gate quickly
Npsh5_s sh5_b ckn sh5_c vdd pmos_rvt l=20n nfin=2   $ slave gate, charges the output gate quickly
Nnsh5_o s5 sh5_c vss vss nmos_rvt l=20n nfin=2   $ drives the next bit and a word register input
Npsh5_o s5 sh5_c vdd vdd pmos_rvt l=20n nfin=2   $ drives the next bit and a word register input
Nnsh5_sk sh5_fc s5 vss vss nmos_rvt l=20n nfin=1   $ minimum, clocked feedback only
Npsh5_sk sh5_fc s5 vdd vdd pmos_rvt l=20n nfin=1   $ minimum, clocked feedback only
Nnsh5_sf sh5_fc ckn sh5_c vss nmos_rvt l=20n nfin=1   $ minimum, clocked feedback only
Npsh5_sf sh5_fc ckp sh5_c vdd pmos_rvt l=20n nfin=1   $ minimum, clocked feedback only

* shift register bit 6
Nnsh6_i s5 ckn sh6_a vss nmos_rvt l=20n nfin=2   $ input gate, settles the master within a few ps
Npsh6_i s5 ckp sh6_a vdd pmos_rvt l=20n nfin=2   $ input gate, settles the master within a few ps
Nnsh6_m sh6_b sh6_a vss vss nmos_rvt l=20n nfin=1   $ minimum, loads only the slave gate
Npsh6_m sh6_b sh6_a vdd vdd pmos_rvt l=20n nfin=1   $ minimum, loads only the slave gate
Nnsh6_mk sh6_fa sh6_b vss vss nmos_rvt l=20n nfin=1   $ minimum, clocked feedback only
Npsh6_mk sh6_fa sh6_b vdd vdd pmos_rvt l=20n nfin=1   $ minimum, clocked feedback only
Nnsh6_mf sh6_fa ckp sh6_a vss nmos_rvt l=20n nfin=1   $ minimum, clocked feedback only
Npsh6_mf sh6_fa ckn sh6_a vdd pmos_rvt l=20n nfin=1   $ minimum, clocked feedback only
Nnsh6_s sh6_b ckp sh6_c vss nmos_rvt l=20n nfin=2   $ slave gate, charges the output gate quickly
Npsh6_s sh6_b ckn sh6_c vdd pmos_rvt l=20n nfin=2   $ slave gate, charges the output gate quickly
Nnsh6_o s6 sh6_c vss vss nmos_rvt l=20n nfin=2   $ drives the next bit and a word register input
Npsh6_o s6 sh6_c vdd vdd pmos_rvt l=20n nfin=2   $ drives the next bit and a word register input
Nnsh6_sk sh6_fc s6 vss vss nmos_rvt l=20n nfin=1   $ minimum, clocked feedback only
Npsh6_sk sh6_fc s6 vdd vdd pmos_rvt l=20n nfin=1   $ minimum, clocked feedback only
Nnsh6_sf sh6_fc ckn sh6_c vss nmos_rvt l=20n nfin=1   $ minimum, clocked feedback only
Npsh6_sf sh6_fc ckp sh6_c vdd pmos_rvt l=20n nfin=1   $ minimum, clocked feedback only

* shift register bit 7
Nnsh7_i s6 ckn sh7_a vss nmos_rvt l=20n nfin=2   $ input gate, settles the master within a few ps
Npsh7_i s6 ckp sh7_a vdd pmos_rvt l=20n nfin=2   $ input gate, settles the master within a few ps
Nnsh7_m sh7_b sh7_a vss vss nmos_rvt l=20n nfin=1   $ minimum, loads only the slave gate
Npsh7_m sh7_b sh7_a vdd vdd pmos_rvt l=20n nfin=1   $ minimum, loads only the slave gate
Nnsh7_mk sh7_fa sh7_b vss vss nmos_rvt l=20n nfin=1   $ minimum, clocked feedback only
Npsh7_mk sh7_fa sh7_b vdd vdd pmos_rvt l=20n nfin=1   $ minimum, clocked feedback only
Nnsh7_mf sh7_fa ckp sh7_a vss nmos_rvt l=20n nfin=1   $ minimum, clocked feedback only
Npsh7_mf sh7_fa ckn sh7_a vdd pmos_rvt l=20n nfin=1   $ minimum, clocked feedback only
Nnsh7_s sh7_b ckp sh7_c vss nmos_rvt l=20n nfin=2   $ slave gate, charges the output gate quickly
Npsh7_s sh7_b ckn sh7_c vdd pmos_rvt l=20n nfin=2   $ slave gate, charges the output gate quickly
Nnsh7_o s7 sh7_c vss vss nmos_rvt l=20n nfin=2   $ drives the next bit and a word register input
Npsh7_o s7 sh7_c vdd vdd pmos_rvt l=20n nfin=2   $ drives the next bit and a word register input
Nnsh7_sk sh7_fc s7 vss vss nmos_rvt l=20n nfin=1   $ minimum, clocked feedback only
Npsh7_sk sh7_fc s7 vdd vdd pmos_rvt l=20n nfin=1   $ minimum, clocked feedback only
Nnsh7_sf sh7_fc ckn sh7_c vss nmos_rvt l=20n nfin=1   $ minimum, clocked feedback only
Npsh7_sf sh7_fc ckp sh7_c vdd pmos_rvt l=20n nfin=1   $ minimum, clocked feedback only

* The word register loads s7, the earliest bit, into q0 and s0, the latest, into q7.

* word register bit 0
Nnwd0_i s7 wkn wd0_a vss nmos_rvt l=20n nfin=2   $ input gate, settles the master within a few ps
Npwd0_i s7 wkp wd0_a vdd pmos_rvt l=20n nfin=2   $ input gate, settles the master within a few ps
Nnwd0_m wd0_b wd0_a vss vss nmos_rvt l=20n nfin=1   $ minimum, loads only the slave gate
Npwd0_m wd0_b wd0_a vdd vdd pmos_rvt l=20n nfin=1   $ minimum, loads only the slave gate
Nnwd0_mk wd0_fa wd0_b vss vss nmos_rvt l=20n nfin=1   $ minimum, clocked feedback only
Npwd0_mk wd0_fa wd0_b vdd vdd pmos_rvt l=20n nfin=1   $ minimum, clocked feedback only
Nnwd0_mf wd0_fa wkp wd0_a vss nmos_rvt l=20n nfin=1   $ minimum, clocked feedback only
Npwd0_mf wd0_fa wkn wd0_a vdd pmos_rvt l=20n nfin=1   $ minimum, clocked feedback only
Nnwd0_s wd0_b wkp wd0_c vss nmos_rvt l=20n nfin=2   $ slave gate, charges the output gate quickly
Npwd0_s wd0_b wkn wd0_c vdd pmos_rvt l=20n nfin=2   $ slave gate, charges the output gate quickly
Nnwd0_o q0 wd0_c vss vss nmos_rvt l=20n nfin=2   $ drives the logic input
Npwd0_o q0 wd0_c vdd vdd pmos_rvt l=20n nfin=2   $ drives the logic input
Nnwd0_sk wd0_fc q0 vss vss nmos_rvt l=20n nfin=1   $ minimum, clocked feedback only
Npwd0_sk wd0_fc q0 vdd vdd pmos_rvt l=20n nfin=1   $ minimum, clocked feedback only
Nnwd0_sf wd0_fc wkn wd0_c vss nmos_rvt l=20n nfin=1   $ minimum, clocked feedback only
Npwd0_sf wd0_fc wkp wd0_c vdd pmos_rvt l=20n nfin=1   $ minimum, clocked feedback only

* word register bit 1
Nnwd1_i s6 wkn wd1_a vss nmos_rvt l=20n nfin=2   $ input gate, settles the master within a few ps
Npwd1_i s6 wkp wd1_a vdd pmos_rvt l=20n nfin=2   $ input gate, settles the master within a few ps
Nnwd1_m wd1_b wd1_a vss vss nmos_rvt l=20n nfin=1   $ minimum, loads only the slave gate
Npwd1_m wd1_b wd1_a vdd vdd pmos_rvt l=20n nfin=1   $ minimum, loads only the slave gate
Nnwd1_mk wd1_fa wd1_b vss vss nmos_rvt l=20n nfin=1   $ minimum, clocked feedback only
Npwd1_mk wd1_fa wd1_b vdd vdd pmos_rvt l=20n nfin=1   $ minimum, clocked feedback only
Nnwd1_mf wd1_fa wkp wd1_a vss nmos_rvt l=20n nfin=1   $ minimum, clocked feedback only
Npwd1_mf wd1_fa wkn wd1_a vdd pmos_rvt l=20n nfin=1   $ minimum, clocked feedback only
Nnwd1_s wd1_b wkp wd1_c vss nmos_rvt l=20n nfin=2   $ slave gate, charges the output gate quickly
Npwd1_s wd1_b wkn wd1_c vdd pmos_rvt l=20n nfin=2   $ slave gate, charges the output gate quickly
Nnwd1_o q1 wd1_c vss vss nmos_rvt l=20n nfin=2   $ drives the logic input
Npwd1_o q1 wd1_c vdd vdd pmos_rvt l=20n nfin=2   $ drives the logic input
Nnwd1_sk wd1_fc q1 vss vss nmos_rvt l=20n nfin=1   $ minimum, clocked feedback only
Npwd1_sk wd1_fc q1 vdd vdd pmos_rvt l=20n nfin=1   $ minimum, clocked feedback only
Nnwd1_sf wd1_fc wkn wd1_c vss nmos_rvt l=20n nfin=1   $ minimum, clocked feedback only
Npwd1_sf wd1_fc wkp wd1_c vdd pmos_rvt l=20n nfin=1   $ minimum, clocked feedback only

* word register bit 2
Nnwd2_i s5 wkn wd2_a vss nmos_rvt l=20n nfin=2   $ input gate, settles the master within a few ps
Npwd2_i s5 wkp wd2_a vdd pmos_rvt l=20n nfin=2   $ input gate, settles the master within a few ps
Nnwd2_m wd2_b wd2_a vss vss nmos_rvt l=20n nfin=1   $ minimum, loads only the slave gate
Npwd2_m wd2_b wd2_a vdd vdd pmos_rvt l=20n nfin=1   $ minimum, loads only the slave gate
Nnwd2_mk wd2_fa wd2_b vss vss nmos_rvt l=20n nfin=1   $ minimum, clocked feedback only
Npwd2_mk wd2_fa wd2_b vdd vdd pmos_rvt l=20n nfin=1   $ minimum, clocked feedback only
Nnwd2_mf wd2_fa wkp wd2_a vss nmos_rvt l=20n nfin=1   $ minimum, clocked feedback only
Npwd2_mf wd2_fa wkn wd2_a vdd pmos_rvt l=20n nfin=1   $ minimum, clocked feedback only
Nnwd2_s wd2_b wkp wd2_c vss nmos_rvt l=20n nfin=2   $ slave gate, charges the output gate quickly
Npwd2_s wd2_b wkn wd2_c vdd pmos_rvt l=20n nfin=2   $ slave gate, charges the output gate quickly
Nnwd2_o q2 wd2_c vss vss nmos_rvt l=20n nfin=2   $ drives the logic input
Npwd2_o q2 wd2_c vdd vdd pmos_rvt l=20n nfin=2   $ drives the logic input
Nnwd2_sk wd2_fc q2 vss vss nmos_rvt l=20n nfin=1   $ minimum, clocked feedback only
Npwd2_sk wd2_fc q2 vdd vdd pmos_rvt l=20n nfin=1   $ minimum, clocked feedback only
Nnwd2_sf wd2_fc wkn wd2_c vss nmos_rvt l=20n nfin=1   $ minimum, clocked feedback only
Npwd2_sf wd2_fc wkp wd2_c vdd pmos_rvt l=20n nfin=1   $ minimum, clocked feedback only

* word register bit 3
Nnwd3_i s4 wkn wd3_a vss nmos_rvt l=20n nfin=2   $ input gate, settles the master within a few ps
Npwd3_i s4 wkp wd3_a vdd pmos_rvt l=20n nfin=2   $ input gate, settles the master within a few ps
Nnwd3_m wd3_b wd3_a vss vss nmos_rvt l=20n nfin=1   $ minimum, loads only the slave gate
Npwd3_m wd3_b wd3_a vdd vdd pmos_rvt l=20n nfin=1   $ minimum, loads only the slave gate
Nnwd3_mk wd3_fa wd3_b vss vss nmos_rvt l=20n nfin=1   $ minimum, clocked feedback only
Npwd3_mk wd3_fa wd3_b vdd vdd pmos_rvt l=20n nfin=1   $ minimum, clocked feedback only
Nnwd3_mf wd3_fa wkp wd3_a vss nmos_rvt l=20n nfin=1   $ minimum, clocked feedback only
Npwd3_mf wd3_fa wkn wd3_a vdd pmos_rvt l=20n nfin=1   $ minimum, clocked feedback only
Nnwd3_s wd3_b wkp wd3_c vss nmos_rvt l=20n nfin=2   $ slave gate, charges the output gate quickly
Npwd3_s wd3_b wkn wd3_c vdd pmos_rvt l=20n nfin=2   $ slave gate, charges the output gate quickly
Nnwd3_o q3 wd3_c vss vss nmos_rvt l=20n nfin=2   $ drives the logic input
Npwd3_o q3 wd3_c vdd vdd pmos_rvt l=20n nfin=2   $ drives the logic input
Nnwd3_sk wd3_fc q3 vss vss nmos_rvt l=20n nfin=1   $ minimum, clocked feedback only
Npwd3_sk wd3_fc q3 vdd vdd pmos_rvt l=20n nfin=1   $ minimum, clocked feedback only
Nnwd3_sf wd3_fc wkn wd3_c vss nmos_rvt l=20n nfin=1   $ minimum, clocked feedback only
Npwd3_sf wd3_fc wkp wd3_c vdd pmos_rvt l=20n nfin=1   $ minimum, clocked feedback only

* word register bit 4
Nnwd4_i s3 wkn wd4_a vss nmos_rvt l=20n nfin=2   $ input gate, settles the master within a few ps
Npwd4_i s3 wkp wd4_a vdd pmos_rvt l=20n nfin=2   $ input gate, settles the master within a few ps
Nnwd4_m wd4_b wd4_a vss vss nmos_rvt l=20n nfin=1   $ minimum, loads only the slave gate
Npwd4_m wd4_b wd4_a vdd vdd pmos_rvt l=20n nfin=1   $ minimum, loads only the slave gate
Nnwd4_mk wd4_fa wd4_b vss vss nmos_rvt l=20n nfin=1   $ minimum, clocked feedback only
Npwd4_mk wd4_fa wd4_b vdd vdd pmos_rvt l=20n nfin=1   $ minimum, clocked feedback only
Nnwd4_mf wd4_fa wkp wd4_a vss nmos_rvt l=20n nfin=1   $ minimum, clocked feedback only
Npwd4_mf wd4_fa wkn wd4_a vdd pmos_rvt l=20n nfin=1   $ minimum, clocked feedback only
Nnwd4_s wd4_b wkp wd4_c vss nmos_rvt l=20n nfin=2   $ slave gate, charges the output gate quickly
Npwd4_s wd4_b wkn wd4_c vdd pmos_rvt l=20n nfin=2   $ slave gate, charges the output gate quickly
Nnwd4_o q4 wd4_c vss vss nmos_rvt l=20n nfin=2   $ drives the logic input
Npwd4_o q4 wd4_c vdd vdd pmos_rvt l=20n nfin=2   $ drives the logic input
Nnwd4_sk wd4_fc q4 vss vss nmos_rvt l=20n nfin=1   $ minimum, clocked feedback only
Npwd4_sk wd4_fc q4 vdd vdd pmos_rvt l=20n nfin=1   $ minimum, clocked feedback only
Nnwd4_sf wd4_fc wkn wd4_c vss nmos_rvt l=20n nfin=1   $ minimum, clocked feedback only
Npwd4_sf wd4_fc wkp wd4_c vdd pmos_rvt l=20n nfin=1   $ minimum, clocked feedback only

* word register bit 5
Nnwd5_i s2 wkn wd5_a vss nmos_rvt l=20n nfin=2   $ input gate, settles the master within a few ps
Npwd5_i s2 wkp wd5_a vdd pmos_rvt l=20n nfin=2   $ input gate, settles the master within a few ps
Nnwd5_m wd5_b wd5_a vss vss nmos_rvt l=20n nfin=1   $ minimum, loads only the slave gate
Npwd5_m wd5_b wd5_a vdd vdd pmos_rvt l=20n nfin=1   $ minimum, loads only the slave gate
Nnwd5_mk wd5_fa wd5_b vss vss nmos_rvt l=20n nfin=1   $ minimum, clocked feedback only
Npwd5_mk wd5_fa wd5_b vdd vdd pmos_rvt l=20n nfin=1   $ minimum, clocked feedback only
Nnwd5_mf wd5_fa wkp wd5_a vss nmos_rvt l=20n nfin=1   $ minimum, clocked feedback only
Npwd5_mf wd5_fa wkn wd5_a vdd pmos_rvt l=20n nfin=1   $ minimum, clocked feedback only
Nnwd5_s wd5_b wkp wd5_c vss nmos_rvt l=20n nfin=2   $ slave gate, charges the output gate quickly
Npwd5_s wd5_b wkn wd5_c vdd pmos_rvt l=20n nfin=2   $ slave gate, charges the output gate quickly
Nnwd5_o q5 wd5_c vss vss nmos_rvt l=20n nfin=2   $ drives the logic input
Npwd5_o q5 wd5_c vdd vdd pmos_rvt l=20n nfin=2   $ drives the logic input
Nnwd5_sk wd5_fc q5 vss vss nmos_rvt l=20n nfin=1   $ minimum, clocked feedback only
Npwd5_sk wd5_fc q5 vdd vdd pmos_rvt l=20n nfin=1   $ minimum, clocked feedback only
Nnwd5_sf wd5_fc wkn wd5_c vss nmos_rvt l=20n nfin=1   $ minimum, clocked feedback only
Npwd5_sf wd5_fc wkp wd5_c vdd pmos_rvt l=20n nfin=1   $ minimum, clocked feedback only

* word register bit 6
Nnwd6_i s1 wkn wd6_a vss nmos_rvt l=20n nfin=2   $ input gate, settles the master within a few ps
Npwd6_i s1 wkp wd6_a vdd pmos_rvt l=20n nfin=2   $ input gate, settles the master within a few ps
Nnwd6_m wd6_b wd6_a vss vss nmos_rvt l=20n nfin=1   $ minimum, loads only the slave gate
Npwd6_m wd6_b wd6_a vdd vdd pmos_rvt l=20n nfin=1   $ minimum, loads only the slave gate
Nnwd6_mk wd6_fa wd6_b vss vss nmos_rvt l=20n nfin=1   $ minimum, clocked feedback only
Npwd6_mk wd6_fa wd6_b vdd vdd pmos_rvt l=20n nfin=1   $ minimum, clocked feedback only
Nnwd6_mf wd6_fa wkp wd6_a vss nmos_rvt l=20n nfin=1   $ minimum, clocked feedback only
Npwd6_mf wd6_fa wkn wd6_a vdd pmos_rvt l=20n nfin=1   $ minimum, clocked feedback only
Nnwd6_s wd6_b wkp wd6_c vss nmos_rvt l=20n nfin=2   $ slave gate, charges the output gate quickly
Npwd6_s wd6_b wkn wd6_c vdd pmos_rvt l=20n nfin=2   $ slave gate, charges the output gate quickly
Nnwd6_o q6 wd6_c vss vss nmos_rvt l=20n nfin=2   $ drives the logic input
Npwd6_o q6 wd6_c vdd vdd pmos_rvt l=20n nfin=2   $ drives the logic input
Nnwd6_sk wd6_fc q6 vss vss nmos_rvt l=20n nfin=1   $ minimum, clocked feedback only
Npwd6_sk wd6_fc q6 vdd vdd pmos_rvt l=20n nfin=1   $ minimum, clocked feedback only
Nnwd6_sf wd6_fc wkn wd6_c vss nmos_rvt l=20n nfin=1   $ minimum, clocked feedback only
Npwd6_sf wd6_fc wkp wd6_c vdd pmos_rvt l=20n nfin=1   $ minimum, clocked feedback only

* word register bit 7
Nnwd7_i s0 wkn wd7_a vss nmos_rvt l=20n nfin=2   $ input gate, settles the master within a few ps
Npwd7_i s0 wkp wd7_a vdd pmos_rvt l=20n nfin=2   $ input gate, settles the master within a few ps
Nnwd7_m wd7_b wd7_a vss vss nmos_rvt l=20n nfin=1   $ minimum, loads only the slave gate
Npwd7_m wd7_b wd7_a vdd vdd pmos_rvt l=20n nfin=1   $ minimum, loads only the slave gate
Nnwd7_mk wd7_fa wd7_b vss vss nmos_rvt l=20n nfin=1   $ minimum, clocked feedback only
Npwd7_mk wd7_fa wd7_b vdd vdd pmos_rvt l=20n nfin=1   $ minimum, clocked feedback only
Nnwd7_mf wd7_fa wkp wd7_a vss nmos_rvt l=20n nfin=1   $ minimum, clocked feedback only
Npwd7_mf wd7_fa wkn wd7_a vdd pmos_rvt l=20n nfin=1   $ minimum, clocked feedback only
Nnwd7_s wd7_b wkp wd7_c vss nmos_rvt l=20n nfin=2   $ slave gate, charges the output gate quickly
Npwd7_s wd7_b wkn wd7_c vdd pmos_rvt l=20n nfin=2   $ slave gate, charges the output gate quickly
Nnwd7_o q7 wd7_c vss vss nmos_rvt l=20n nfin=2   $ drives the logic input
Npwd7_o q7 wd7_c vdd vdd pmos_rvt l=20n nfin=2   $ drives the logic input
Nnwd7_sk wd7_fc q7 vss vss nmos_rvt l=20n nfin=1   $ minimum, clocked feedback only
Npwd7_sk wd7_fc q7 vdd vdd pmos_rvt l=20n nfin=1   $ minimum, clocked feedback only
Nnwd7_sf wd7_fc wkn wd7_c vss nmos_rvt l=20n nfin=1   $ minimum, clocked feedback only
Npwd7_sf wd7_fc wkp wd7_c vdd pmos_rvt l=20n nfin=1   $ minimum, clocked feedback only

* wire loads
Cw_ckn ckn vss {wire_cap*cap_scale}
Cw_ckp ckp vss {wire_cap*cap_scale}
Cw_wkn wkn vss {wire_cap*cap_scale}
Cw_wkp wkp vss {wire_cap*cap_scale}
Cw_sh0_a sh0_a vss {wire_cap*cap_scale}
Cw_sh0_b sh0_b vss {wire_cap*cap_scale}
Cw_sh0_c sh0_c vss {wire_cap*cap_scale}
Cw_sh0_fa sh0_fa vss {wire_cap*cap_scale}
Cw_sh0_fc sh0_fc vss {wire_cap*cap_scale}
Cw_s0 s0 vss {wire_cap*cap_scale}
Cw_sh1_a sh1_a vss {wire_cap*cap_scale}
Cw_sh1_b sh1_b vss {wire_cap*cap_scale}
Cw_sh1_c sh1_c vss {wire_cap*cap_scale}
Cw_sh1_fa sh1_fa vss {wire_cap*cap_scale}
Cw_sh1_fc sh1_fc vss {wire_cap*cap_scale}
Cw_s1 s1 vss {wire_cap*cap_scale}
Cw_sh2_a sh2_a vss {wire_cap*cap_scale}
Cw_sh2_b sh2_b vss {wire_cap*cap_scale}
Cw_sh2_c sh2_c vss {wire_cap*cap_scale}
Cw_sh2_fa sh2_fa vss {wire_cap*cap_scale}
Cw_sh2_fc sh2_fc vss {wire_cap*cap_scale}
Cw_s2 s2 vss {wire_cap*cap_scale}
Cw_sh3_a sh3_a vss {wire_cap*cap_scale}
Cw_sh3_b sh3_b vss {wire_cap*cap_scale}
Cw_sh3_c sh3_c vss {wire_cap*cap_scale}
Cw_sh3_fa sh3_fa vss {wire_cap*cap_scale}
Cw_sh3_fc sh3_fc vss {wire_cap*cap_scale}
Cw_s3 s3 vss {wire_cap*cap_scale}
Cw_sh4_a sh4_a vss {wire_cap*cap_scale}
Cw_sh4_b sh4_b vss {wire_cap*cap_scale}
Cw_sh4_c sh4_c vss {wire_cap*cap_scale}
Cw_sh4_fa sh4_fa vss {wire_cap*cap_scale}
Cw_sh4_fc sh4_fc vss {wire_cap*cap_scale}
Cw_s4 s4 vss {wire_cap*cap_scale}
Cw_sh5_a sh5_a vss {wire_cap*cap_scale}
Cw_sh5_b sh5_b vss {wire_cap*cap_scale}
Cw_sh5_c sh5_c vss {wire_cap*cap_scale}
Cw_sh5_fa sh5_fa vss {wire_cap*cap_scale}
Cw_sh5_fc sh5_fc vss {wire_cap*cap_scale}
Cw_s5 s5 vss {wire_cap*cap_scale}
Cw_sh6_a sh6_a vss {wire_cap*cap_scale}
Cw_sh6_b sh6_b vss {wire_cap*cap_scale}
Cw_sh6_c sh6_c vss {wire_cap*cap_scale}
Cw_sh6_fa sh6_fa vss {wire_cap*cap_scale}
Cw_sh6_fc sh6_fc vss {wire_cap*cap_scale}
Cw_s6 s6 vss {wire_cap*cap_scale}
Cw_sh7_a sh7_a vss {wire_cap*cap_scale}
Cw_sh7_b sh7_b vss {wire_cap*cap_scale}
Cw_sh7_c sh7_c vss {wire_cap*cap_scale}
Cw_sh7_fa sh7_fa vss {wire_cap*cap_scale}
Cw_sh7_fc sh7_fc vss {wire_cap*cap_scale}
Cw_s7 s7 vss {wire_cap*cap_scale}
Cw_wd0_a wd0_a vss {wire_cap*cap_scale}
Cw_wd0_b wd0_b vss {wire_cap*cap_scale}
Cw_wd0_c wd0_c vss {wire_cap*cap_scale}
Cw_wd0_fa wd0_fa vss {wire_cap*cap_scale}
Cw_wd0_fc wd0_fc vss {wire_cap*cap_scale}
Cw_wd1_a wd1_a vss {wire_cap*cap_scale}
Cw_wd1_b wd1_b vss {wire_cap*cap_scale}
Cw_wd1_c wd1_c vss {wire_cap*cap_scale}
Cw_wd1_fa wd1_fa vss {wire_cap*cap_scale}
Cw_wd1_fc wd1_fc vss {wire_cap*cap_scale}
Cw_wd2_a wd2_a vss {wire_cap*cap_scale}
Cw_wd2_b wd2_b vss {wire_cap*cap_scale}
Cw_wd2_c wd2_c vss {wire_cap*cap_scale}
Cw_wd2_fa wd2_fa vss {wire_cap*cap_scale}
Cw_wd2_fc wd2_fc vss {wire_cap*cap_scale}
Cw_wd3_a wd3_a vss {wire_cap*cap_scale}
Cw_wd3_b wd3_b vss {wire_cap*cap_scale}
Cw_wd3_c wd3_c vss {wire_cap*cap_scale}
Cw_wd3_fa wd3_fa vss {wire_cap*cap_scale}
Cw_wd3_fc wd3_fc vss {wire_cap*cap_scale}
Cw_wd4_a wd4_a vss {wire_cap*cap_scale}
Cw_wd4_b wd4_b vss {wire_cap*cap_scale}
Cw_wd4_c wd4_c vss {wire_cap*cap_scale}
Cw_wd4_fa wd4_fa vss {wire_cap*cap_scale}
Cw_wd4_fc wd4_fc vss {wire_cap*cap_scale}
Cw_wd5_a wd5_a vss {wire_cap*cap_scale}
Cw_wd5_b wd5_b vss {wire_cap*cap_scale}
Cw_wd5_c wd5_c vss {wire_cap*cap_scale}
Cw_wd5_fa wd5_fa vss {wire_cap*cap_scale}
Cw_wd5_fc wd5_fc vss {wire_cap*cap_scale}
Cw_wd6_a wd6_a vss {wire_cap*cap_scale}
Cw_wd6_b wd6_b vss {wire_cap*cap_scale}
Cw_wd6_c wd6_c vss {wire_cap*cap_scale}
Cw_wd6_fa wd6_fa vss {wire_cap*cap_scale}
Cw_wd6_fc wd6_fc vss {wire_cap*cap_scale}
Cw_wd7_a wd7_a vss {wire_cap*cap_scale}
Cw_wd7_b wd7_b vss {wire_cap*cap_scale}
Cw_wd7_c wd7_c vss {wire_cap*cap_scale}
Cw_wd7_fa wd7_fa vss {wire_cap*cap_scale}
Cw_wd7_fc wd7_fc vss {wire_cap*cap_scale}
.ends demux
