* Behavioural sampler
.subckt sampler inp inn clk q qb vdd vss params: wire_cap=0.15f
Bm vss m i=(1-u(v(clk)-0.35))*(0.35*(1+tanh((v(inp)-v(inn))/0.002))-v(m))*1e-3
Cm m vss 1f
Rm_leak m vss 100Meg
Bq vss q i=u(v(clk)-0.35)*(0.35*(1+tanh((v(m)-0.35)/0.02))-v(q))*1e-4
Cq q vss 1f
Rq_leak q vss 100Meg
Bqb qb vss v=0.7-v(q)
.ends sampler
