* Behavioural current DAC
.subckt idac code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 iref vbn vbp vdd vss params: wire_cap=0.15f
Bn vbn vss v=(u(v(code0)-0.35)+2*u(v(code1)-0.35)+4*u(v(code2)-0.35)+8*u(v(code3)-0.35)+16*u(v(code4)-0.35)+32*u(v(code5)-0.35)+64*u(v(code6)-0.35)+128*u(v(code7)-0.35)+256*u(v(code8)-0.35)+512*u(v(code9)-0.35))/1000
Bp vbp vss v=v(vbn)
Rin iref vss 10k
.ends idac
