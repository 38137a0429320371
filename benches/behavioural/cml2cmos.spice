* Behavioural CML to CMOS converter
.subckt cml2cmos inp inn out outb nbias vdd vss params: wire_cap=0.15f
Bo o vss v=0.5*v(vdd)*(1+tanh((v(inp)-v(inn))/0.01))
Ro o out 1k
Co out vss 5f
Ro_leak out vss 100Meg
Bob ob vss v=0.5*v(vdd)*(1-tanh((v(inp)-v(inn))/0.01))
Rob ob outb 1k
Cob outb vss 5f
Rob_leak outb vss 100Meg
.ends cml2cmos
