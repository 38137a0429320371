* Behavioural divide-by-eight
.subckt div8 ck ckb q qb rstb vdd vss params: wire_cap=0.15f
Bn3 n3 vss v=(0.7-v(j3))*u(v(rstb)-0.35)
Bmj0 vss mj0 i=(1-u(v(ck)-0.35))*(0.35*(1+tanh((v(n3)-0.35)/0.02))-v(mj0))*1e-4
Cmj0 mj0 vss 1f
Rmj0_leak mj0 vss 100Meg
Bsj0 vss j0 i=u(v(ck)-0.35)*(0.35*(1+tanh((v(mj0)-0.35)/0.02))-v(j0))*1e-4
Csj0 j0 vss 1f
Rsj0_leak j0 vss 100Meg
Bg0 g0 vss v=v(j0)*u(v(rstb)-0.35)
Bmj1 vss mj1 i=(1-u(v(ck)-0.35))*(0.35*(1+tanh((v(g0)-0.35)/0.02))-v(mj1))*1e-4
Cmj1 mj1 vss 1f
Rmj1_leak mj1 vss 100Meg
Bsj1 vss j1 i=u(v(ck)-0.35)*(0.35*(1+tanh((v(mj1)-0.35)/0.02))-v(j1))*1e-4
Csj1 j1 vss 1f
Rsj1_leak j1 vss 100Meg
Bg1 g1 vss v=v(j1)*u(v(rstb)-0.35)
Bmj2 vss mj2 i=(1-u(v(ck)-0.35))*(0.35*(1+tanh((v(g1)-0.35)/0.02))-v(mj2))*1e-4
Cmj2 mj2 vss 1f
Rmj2_leak mj2 vss 100Meg
Bsj2 vss j2 i=u(v(ck)-0.35)*(0.35*(1+tanh((v(mj2)-0.35)/0.02))-v(j2))*1e-4
Csj2 j2 vss 1f
Rsj2_leak j2 vss 100Meg
Bg2 g2 vss v=v(j2)*u(v(rstb)-0.35)
Bmj3 vss mj3 i=(1-u(v(ck)-0.35))*(0.35*(1+tanh((v(g2)-0.35)/0.02))-v(mj3))*1e-4
Cmj3 mj3 vss 1f
Rmj3_leak mj3 vss 100Meg
Bsj3 vss j3 i=u(v(ck)-0.35)*(0.35*(1+tanh((v(mj3)-0.35)/0.02))-v(j3))*1e-4
Csj3 j3 vss 1f
Rsj3_leak j3 vss 100Meg
Bq q vss v=v(j3)
Bqb qb vss v=0.7-v(j3)
.ends div8
