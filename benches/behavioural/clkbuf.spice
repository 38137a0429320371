* Behavioural clock buffer
.subckt clkbuf in inb inq inqb out outb outq vbn vbp vdd vss params: wire_cap=0.15f
Bo vss out i=(0.35*(1+tanh((v(in)-0.35)/0.02))-v(out))*1e-3
Co out vss 10f
Ro_leak out vss 100Meg
Bob vss outb i=(0.35*(1+tanh((v(inb)-0.35)/0.02))-v(outb))*1e-3
Cob outb vss 10f
Rob_leak outb vss 100Meg
Boq vss outq i=(0.35*(1+tanh((v(inq)-0.35)/0.02))-v(outq))*1e-3
Coq outq vss 10f
Roq_leak outq vss 100Meg
.ends clkbuf
