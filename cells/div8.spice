* Johnson counter divide by eight
.subckt div8 ck ckb q qb rstb vdd vss params: wire_cap=0.15f

* Reset forces every stage to 0 in either clock phase, which is a state of the count.
* A release close to a ck rising edge only starts the count one period later.

* stage 0
Nnjc0_i j3b ckb jc0_a vss nmos_rvt l=20n nfin=2   $ input gate, settles the master within a few ps
Npjc0_i j3b ck jc0_a vdd pmos_rvt l=20n nfin=2   $ input gate, settles the master within a few ps
Nnjc0_ma jc0_b jc0_a jc0_m_m vss nmos_rvt l=20n nfin=2   $ master inverting gate, forced high by reset
Nnjc0_mb jc0_m_m rstb vss vss nmos_rvt l=20n nfin=2   $ master inverting gate, forced high by reset
Npjc0_ma jc0_b jc0_a vdd vdd pmos_rvt l=20n nfin=2   $ master inverting gate, forced high by reset
Npjc0_mb jc0_b rstb vdd vdd pmos_rvt l=20n nfin=2   $ master inverting gate, forced high by reset
Nnjc0_mk jc0_fa jc0_b vss vss nmos_rvt l=20n nfin=1   $ minimum, clocked feedback only
Npjc0_mk jc0_fa jc0_b vdd vdd pmos_rvt l=20n nfin=1   $ minimum, clocked feedback only
Nnjc0_mf jc0_fa ck jc0_a vss nmos_rvt l=20n nfin=1   $ minimum, clocked feedback only
Npjc0_mf jc0_fa ckb jc0_a vdd pmos_rvt l=20n nfin=1   $ minimum, clocked feedback only
Nnjc0_s jc0_b ck jc0_c vss nmos_rvt l=20n nfin=2   $ slave gate, charges the output gate quickly
Npjc0_s jc0_b ckb jc0_c vdd pmos_rvt l=20n nfin=2   $ slave gate, charges the output gate quickly
Nnjc0_o j0 jc0_c vss vss nmos_rvt l=20n nfin=2   $ drives the next stage and its own feedback
Npjc0_o j0 jc0_c vdd vdd pmos_rvt l=20n nfin=2   $ drives the next stage and its own feedback
Nnjc0_ska jc0_fc j0 jc0_sk_m vss nmos_rvt l=20n nfin=1   $ minimum, clocked feedback forced high by reset
Nnjc0_skb jc0_sk_m rstb vss vss nmos_rvt l=20n nfin=1   $ minimum, clocked feedback forced high by reset
Npjc0_ska jc0_fc j0 vdd vdd pmos_rvt l=20n nfin=1   $ minimum, clocked feedback forced high by reset
Npjc0_skb jc0_fc rstb vdd vdd pmos_rvt l=20n nfin=1   $ minimum, clocked feedback forced high by reset
Nnjc0_sf jc0_fc ckb jc0_c vss nmos_rvt l=20n nfin=1   $ minimum, clocked feedback only
Npjc0_sf jc0_fc ck jc0_c vdd pmos_rvt l=20n nfin=1   $ minimum, clocked feedback only

* stage 1
Nnjc1_i j0 ckb jc1_a vss nmos_rvt l=20n nfin=2   $ input gate, settles the master within a few ps
Npjc1_i j0 ck jc1_a vdd pmos_rvt l=20n nfin=2   $ input gate, settles the master within a few ps
Nnjc1_ma jc1_b jc1_a jc1_m_m vss nmos_rvt l=20n nfin=2   $ master inverting gate, forced high by reset
Nnjc1_mb jc1_m_m rstb vss vss nmos_rvt l=20n nfin=2   $ master inverting gate, forced high by reset
Npjc1_ma jc1_b jc1_a vdd vdd pmos_rvt l=20n nfin=2   $ master inverting gate, forced high by reset
Npjc1_mb jc1_b rstb vdd vdd pmos_rvt l=20n nfin=2   $ master inverting gate, forced high by reset
Nnjc1_mk jc1_fa jc1_b vss vss nmos_rvt l=20n nfin=1   $ minimum, clocked feedback only
Npjc1_mk jc1_fa jc1_b vdd vdd pmos_rvt l=20n nfin=1   $ minimum, clocked feedback only
Nnjc1_mf jc1_fa ck jc1_a vss nmos_rvt l=20n nfin=1   $ minimum, clocked feedback only
Npjc1_mf jc1_fa ckb jc1_a vdd pmos_rvt l=20n nfin=1   $ minimum, clocked feedback only
Nnjc1_s jc1_b ck jc1_c vss nmos_rvt l=20n nfin=2   $ slave gate, charges the output gate quickly
Npjc1_s jc1_b ckb jc1_c vdd pmos_rvt l=20n nfin=2   $ slave gate, charges the output gate quickly
Nnjc1_o j1 jc1_c vss vss nmos_rvt l=20n nfin=2   $ drives the next stage and its own feedback
Npjc1_o j1 jc1_c vdd vdd pmos_rvt l=20n nfin=2   $ drives the next stage and its own feedback
Nnjc1_ska jc1_fc j1 jc1_sk_m vss nmos_rvt l=20n nfin=1   $ minimum, clocked feedback forced high by reset
Nnjc1_skb jc1_sk_m rstb vss vss nmos_rvt l=20n nfin=1   $ minimum, clocked feedback forced high by reset
Npjc1_ska jc1_fc j1 vdd vdd pmos_rvt l=20n nfin=1   $ minimum, clocked feedback forced high by reset
Npjc1_skb jc1_fc rstb vdd vdd pmos_rvt l=20n nfin=1   $ minimum, clocked feedback forced high by reset
Nnjc1_sf jc1_fc ckb jc1_c vss nmos_rvt l=20n nfin=1   $ minimum, clocked feedback only
Npjc1_sf jc1_fc ck jc1_c vdd pmos_rvt l=20n nfin=1   $ minimum, clocked feedback only

* stage 2
Nnjc2_i j1 ckb jc2_a vss nmos_rvt l=20n nfin=2   $ input gate, settles the master within a few ps
Npjc2_i j1 ck jc2_a vdd pmos_rvt l=20n nfin=2   $ input gate, settles the master within a few ps
Nnjc2_ma jc2_b jc2_a jc2_m_m vss nmos_rvt l=20n nfin=2   $ master inverting gate, forced high by reset
Nnjc2_mb jc2_m_m rstb vss vss nmos_rvt l=20n nfin=2   $ master inverting gate, forced high by reset
Npjc2_ma jc2_b jc2_a vdd vdd pmos_rvt l=20n nfin=2   $ master inverting gate, forced high by reset
Npjc2_mb jc2_b rstb vdd vdd pmos_rvt l=20n nfin=2   $ master inverting gate, forced high by reset
Nnjc2_mk jc2_fa jc2_b vss vss nmos_rvt l=20n nfin=1   $ minimum, clocked feedback only
Npjc2_mk jc2_fa jc2_b vdd vdd pmos_rvt l=20n nfin=1   $ minimum, clocked feedback only
Nnjc2_mf jc2_fa ck jc2_a vss nmos_rvt l=20n nfin=1   $ minimum, clocked feedback only
Npjc2_mf jc2_fa ckb jc2_a vdd pmos_rvt l=20n nfin=1   $ minimum, clocked feedback only
Nnjc2_s jc2_b ck jc2_c vss nmos_rvt l=20n nfin=2   $ slave gate, charges the output gate quickly
Npjc2_s jc2_b ckb jc2_c vdd pmos_rvt l=20n nfin=2   $ slave gate, charges the output gate quickly
Nnjc2_o j2 jc2_c vss vss nmos_rvt l=20n nfin=2   $ drives the next stage and its own feedback
Npjc2_o j2 jc2_c vdd vdd pmos_rvt l=20n nfin=2   $ drives the next stage and its own feedback
Nnjc2_ska jc2_fc j2 jc2_sk_m vss nmos_rvt l=20n nfin=1   $ minimum, clocked feedback forced high by reset
Nnjc2_skb jc2_sk_m rstb vss vss nmos_rvt l=20n nfin=1   $ minimum, clocked feedback forced high by reset
Npjc2_ska jc2_fc j2 vdd vdd pmos_rvt l=20n nfin=1   $ minimum, clocked feedback forced high by reset
Npjc2_skb jc2_fc rstb vdd vdd pmos_rvt l=20n nfin=1   $ minimum, clocked feedback forced high by reset
Nnjc2_sf jc2_fc ckb jc2_c vss nmos_rvt l=20n nfin=1   $ minimum, clocked feedback only
Npjc2_sf jc2_fc ck jc2_c vdd pmos_rvt l=20n nfin=1   $ minimum, clocked feedback only

* stage 3
Nnjc3_i j2 ckb jc3_a vss nmos_rvt l=20n nfin=2   $ input gate, settles the master within a few ps
Npjc3_i j2 ck jc3_a vdd pmos_rvt l=20n nfin=2   $ input gate, settles the master within a few ps
Nnjc3_ma jc3_b jc3_a jc3_m_m vss nmos_rvt l=20n nfin=2   $ master inverting gate, forced high by reset
Nnjc3_mb jc3_m_m rstb vss vss nmos_rvt l=20n nfin=2   $ master inverting gate, forced high by reset
Npjc3_ma jc3_b jc3_a vdd vdd pmos_rvt l=20n nfin=2   $ master inverting gate, forced high by reset
Npjc3_mb jc3_b rstb vdd vdd pmos_rvt l=20n nfin=2   $ master inverting gate, forced high by reset
Nnjc3_mk jc3_fa jc3_b vss vss nmos_rvt l=20n nfin=1   $ minimum, clocked feedback only
Npjc3_mk jc3_fa jc3_b vdd vdd pmos_rvt l=20n nfin=1   $ minimum, clocked feedback only
Nnjc3_mf jc3_fa ck jc3_a vss nmos_rvt l=20n nfin=1   $ minimum, clocked feedback only
Npjc3_mf jc3_fa ckb jc3_a vdd pmos_rvt l=20n nfin=1   $ minimum, clocked feedback only
Nnjc3_s jc3_b ck jc3_c vss nmos_rvt l=20n nfin=2   $ slave gate, charges the output gate quickly
Npjc3_s jc3_b ckb jc3_c vdd pmos_rvt l=20n nfin=2   $ slave gate, charges the output gate quickly
Nnjc3_o j3 jc3_c vss vss nmos_rvt l=20n nfin=2   $ drives the next stage and its own feedback
Npjc3_o j3 jc3_c vdd vdd pmos_rvt l=20n nfin=2   $ drives the next stage and its own feedback
Nnjc3_ska jc3_fc j3 jc3_sk_m vss nmos_rvt l=20n nfin=1   $ minimum, clocked feedback forced high by reset
Nnjc3_skb jc3_sk_m rstb vss vss nmos_rvt l=20n nfin=1   $ minimum, clocked feedback forced high by reset
Npjc3_ska jc3_fc j3 vdd vdd pmos_rvt l=20n nfin=1   $ minimum, clocked feedback forced high by reset
Npjc3_skb jc3_fc rstb vdd vdd pmos_rvt l=20n nfin=1   $ minimum, clocked feedback forced high by reset
Nnjc3_sf jc3_fc ckb jc3_c vss nmos_rvt l=20n nfin=1   $ minimum, clocked feedback only
Npjc3_sf jc3_fc ck jc3_c vdd pmos_rvt l=20n nfin=1   $ minimum, clocked feedback only

* twist
Nntw j3b j3 vss vss nmos_rvt l=20n nfin=1   $ feeds stage 0 only
Nptw j3b j3 vdd vdd pmos_rvt l=20n nfin=1   $ feeds stage 0 only

* outputs
Nnoq q jc3_c vss vss nmos_rvt l=20n nfin=3   $ drives the word clock inputs of two demuxes
Npoq q jc3_c vdd vdd pmos_rvt l=20n nfin=4   $ near balanced with the nmos
Nnoqb qb j3 vss vss nmos_rvt l=20n nfin=3   $ same drive as q
Npoqb qb j3 vdd vdd pmos_rvt l=20n nfin=4   $ near balanced with the nmos

* wire loads
Cw_jc0_a jc0_a vss {wire_cap*cap_scale}
Cw_jc0_b jc0_b vss {wire_cap*cap_scale}
Cw_jc0_c jc0_c vss {wire_cap*cap_scale}
Cw_jc0_fa jc0_fa vss {wire_cap*cap_scale}
Cw_jc0_fc jc0_fc vss {wire_cap*cap_scale}
Cw_jc0_m_m jc0_m_m vss {wire_cap*cap_scale}
Cw_jc0_sk_m jc0_sk_m vss {wire_cap*cap_scale}
Cw_j0 j0 vss {wire_cap*cap_scale}
Cw_jc1_a jc1_a vss {wire_cap*cap_scale}
Cw_jc1_b jc1_b vss {wire_cap*cap_scale}
Cw_jc1_c jc1_c vss {wire_cap*cap_scale}
Cw_jc1_fa jc1_fa vss {wire_cap*cap_scale}
Cw_jc1_fc jc1_fc vss {wire_cap*cap_scale}
Cw_jc1_m_m jc1_m_m vss {wire_cap*cap_scale}
Cw_jc1_sk_m jc1_sk_m vss {wire_cap*cap_scale}
Cw_j1 j1 vss {wire_cap*cap_scale}
Cw_jc2_a jc2_a vss {wire_cap*cap_scale}
Cw_jc2_b jc2_b vss {wire_cap*cap_scale}
Cw_jc2_c jc2_c vss {wire_cap*cap_scale}
Cw_jc2_fa jc2_fa vss {wire_cap*cap_scale}
Cw_jc2_fc jc2_fc vss {wire_cap*cap_scale}
Cw_jc2_m_m jc2_m_m vss {wire_cap*cap_scale}
Cw_jc2_sk_m jc2_sk_m vss {wire_cap*cap_scale}
Cw_j2 j2 vss {wire_cap*cap_scale}
Cw_jc3_a jc3_a vss {wire_cap*cap_scale}
Cw_jc3_b jc3_b vss {wire_cap*cap_scale}
Cw_jc3_c jc3_c vss {wire_cap*cap_scale}
Cw_jc3_fa jc3_fa vss {wire_cap*cap_scale}
Cw_jc3_fc jc3_fc vss {wire_cap*cap_scale}
Cw_jc3_m_m jc3_m_m vss {wire_cap*cap_scale}
Cw_jc3_sk_m jc3_sk_m vss {wire_cap*cap_scale}
Cw_j3 j3 vss {wire_cap*cap_scale}
Cw_j3b j3b vss {wire_cap*cap_scale}
.ends div8
