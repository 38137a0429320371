* Behavioural half-period signal generator
.subckt hpsg d db vbn vbp trim0 trim1 trim2 trim3 trim4 hps hpsb hps_late hps_lateb vdd vss params: wire_cap=0.15f
Bt0 vss t0 i=(v(d)-v(t0))*1e-3
Ct0 t0 vss 2f
Rt0_leak t0 vss 100Meg
Bt1 vss t1 i=(0.35*(1-tanh((v(t0)-0.35)/0.02))-v(t1))*2f/(45.1p*0.7/max(v(vbn),0.05))
Ct1 t1 vss 2f
Rt1_leak t1 vss 100Meg
Bt2 vss t2 i=(0.35*(1-tanh((v(t1)-0.35)/0.02))-v(t2))*2f/(45.1p*0.7/max(v(vbn),0.05))
Ct2 t2 vss 2f
Rt2_leak t2 vss 100Meg
Bt3 vss t3 i=(0.35*(1-tanh((v(t2)-0.35)/0.02))-v(t3))*2f/(45.1p*0.7/max(v(vbn),0.05))
Ct3 t3 vss 2f
Rt3_leak t3 vss 100Meg
Bt4 vss t4 i=(0.35*(1-tanh((v(t3)-0.35)/0.02))-v(t4))*2f/(45.1p*0.7/max(v(vbn),0.05))
Ct4 t4 vss 2f
Rt4_leak t4 vss 100Meg
Bt5 vss t5 i=(0.35*(1-tanh((v(t4)-0.35)/0.02))-v(t5))*2f/(45.1p*0.7/max(v(vbn),0.05))
Ct5 t5 vss 2f
Rt5_leak t5 vss 100Meg
Bx1 vss hps i=(0.7*(0.5*(1+tanh((v(t1)-0.35)/0.02))+0.5*(1+tanh((v(t3)-0.35)/0.02))-2*0.5*(1+tanh((v(t1)-0.35)/0.02))*0.5*(1+tanh((v(t3)-0.35)/0.02)))-v(hps))*1e-3
Chps hps vss 2f
Rhps_leak hps vss 100Meg
Bx2 vss hps_late i=(0.7*(0.5*(1+tanh((v(t3)-0.35)/0.02))+0.5*(1+tanh((v(t5)-0.35)/0.02))-2*0.5*(1+tanh((v(t3)-0.35)/0.02))*0.5*(1+tanh((v(t5)-0.35)/0.02)))-v(hps_late))*1e-3
Chpl hps_late vss 2f
Rhpl_leak hps_late vss 100Meg
Bhb hpsb vss v=0.7-v(hps)
Bhlb hps_lateb vss v=0.7-v(hps_late)
.ends hpsg
