* Behavioural muxed oscillator
.subckt mo hps hpsb hps_late hps_lateb vbn vbp rst ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss params: wire_cap=0.15f
Bs1 vss s1 i=((1-u(v(rst)-0.35))*((u(v(hps)-0.35))*v(s1)+(1-u(v(hps)-0.35))*(u(v(hps_late)-0.35)*0.35*(1-tanh((v(s3)-0.35)/0.02))+(1-u(v(hps_late)-0.35))*0.35*(1+tanh((v(s4)-0.35)/0.02))))-v(s1))*2f/(45.1p*0.7/max(v(vbn),0.05))
Cs1 s1 vss 2f
Rs1_leak s1 vss 100Meg
Bs2 vss s2 i=(0.35*(1-tanh((v(s1)-0.35)/0.02))-v(s2))*2f/(45.1p*0.7/max(v(vbn),0.05))
Cs2 s2 vss 2f
Rs2_leak s2 vss 100Meg
Bs3 vss s3 i=(0.35*(1-tanh((v(s2)-0.35)/0.02))-v(s3))*2f/(45.1p*0.7/max(v(vbn),0.05))
Cs3 s3 vss 2f
Rs3_leak s3 vss 100Meg
Bs4 vss s4 i=(0.35*(1-tanh((v(s3)-0.35)/0.02))-v(s4))*2f/(45.1p*0.7/max(v(vbn),0.05))
Cs4 s4 vss 2f
Rs4_leak s4 vss 100Meg
Bp0 ph0 vss v=v(s1)
Bp4 ph4 vss v=0.7-v(s1)
Bp5 ph5 vss v=v(s2)
Bp1 ph1 vss v=0.7-v(s2)
Bp2 ph2 vss v=v(s3)
Bp6 ph6 vss v=0.7-v(s3)
Bp7 ph7 vss v=v(s4)
Bp3 ph3 vss v=0.7-v(s4)
.ends mo
