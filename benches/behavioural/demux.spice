* Behavioural 1:8 demux
.subckt demux d clk wck q0 q1 q2 q3 q4 q5 q6 q7 vdd vss params: wire_cap=0.15f
Bmsh0 vss msh0 i=(1-u(v(clk)-0.35))*(0.35*(1+tanh((v(d)-0.35)/0.02))-v(msh0))*1e-4
Cmsh0 msh0 vss 1f
Rmsh0_leak msh0 vss 100Meg
Bssh0 vss s0 i=u(v(clk)-0.35)*(0.35*(1+tanh((v(msh0)-0.35)/0.02))-v(s0))*1e-4
Cssh0 s0 vss 1f
Rssh0_leak s0 vss 100Meg
Bmsh1 vss msh1 i=(1-u(v(clk)-0.35))*(0.35*(1+tanh((v(s0)-0.35)/0.02))-v(msh1))*1e-4
Cmsh1 msh1 vss 1f
Rmsh1_leak msh1 vss 100Meg
Bssh1 vss s1 i=u(v(clk)-0.35)*(0.35*(1+tanh((v(msh1)-0.35)/0.02))-v(s1))*1e-4
Cssh1 s1 vss 1f
Rssh1_leak s1 vss 100Meg
Bmsh2 vss msh2 i=(1-u(v(clk)-0.35))*(0.35*(1+tanh((v(s1)-0.35)/0.02))-v(msh2))*1e-4
Cmsh2 msh2 vss 1f
Rmsh2_leak msh2 vss 100Meg
Bssh2 vss s2 i=u(v(clk)-0.35)*(0.35*(1+tanh((v(msh2)-0.35)/0.02))-v(s2))*1e-4
Cssh2 s2 vss 1f
Rssh2_leak s2 vss 100Meg
Bmsh3 vss msh3 i=(1-u(v(clk)-0.35))*(0.35*(1+tanh((v(s2)-0.35)/0.02))-v(msh3))*1e-4
Cmsh3 msh3 vss 1f
Rmsh3_leak msh3 vss 100Meg
Bssh3 vss s3 i=u(v(clk)-0.35)*(0.35*(1+tanh((v(msh3)-0.35)/0.02))-v(s3))*1e-4
Cssh3 s3 vss 1f
Rssh3_leak s3 vss 100Meg
Bmsh4 vss msh4 i=(1-u(v(clk)-0.35))*(0.35*(1+tanh((v(s3)-0.35)/0.02))-v(msh4))*1e-4
Cmsh4 msh4 vss 1f
Rmsh4_leak msh4 vss 100Meg
Bssh4 vss s4 i=u(v(clk)-0.35)*(0.35*(1+tanh((v(msh4)-0.35)/0.02))-v(s4))*1e-4
Cssh4 s4 vss 1f
Rssh4_leak s4 vss 100Meg
Bmsh5 vss msh5 i=(1-u(v(clk)-0.35))*(0.35*(1+tanh((v(s4)-0.35)/0.02))-v(msh5))*1e-4
Cmsh5 msh5 vss 1f
Rmsh5_leak msh5 vss 100Meg
Bssh5 vss s5 i=u(v(clk)-0.35)*(0.35*(1+tanh((v(msh5)-0.35)/0.02))-v(s5))*1e-4
Cssh5 s5 vss 1f
Rssh5_leak s5 vss 100Meg
Bmsh6 vss msh6 i=(1-u(v(clk)-0.35))*(0.35*(1+tanh((v(s5)-0.35)/0.02))-v(msh6))*1e-4
Cmsh6 msh6 vss 1f
Rmsh6_leak msh6 vss 100Meg
Bssh6 vss s6 i=u(v(clk)-0.35)*(0.35*(1+tanh((v(msh6)-0.35)/0.02))-v(s6))*1e-4
Cssh6 s6 vss 1f
Rssh6_leak s6 vss 100Meg
Bmsh7 vss msh7 i=(1-u(v(clk)-0.35))*(0.35*(1+tanh((v(s6)-0.35)/0.02))-v(msh7))*1e-4
Cmsh7 msh7 vss 1f
Rmsh7_leak msh7 vss 100Meg
Bssh7 vss s7 i=u(v(clk)-0.35)*(0.35*(1+tanh((v(msh7)-0.35)/0.02))-v(s7))*1e-4
Cssh7 s7 vss 1f
Rssh7_leak s7 vss 100Meg
Bmw0 vss mw0 i=(1-u(v(wck)-0.35))*(0.35*(1+tanh((v(s7)-0.35)/0.02))-v(mw0))*1e-4
Cmw0 mw0 vss 1f
Rmw0_leak mw0 vss 100Meg
Bsw0 vss q0 i=u(v(wck)-0.35)*(0.35*(1+tanh((v(mw0)-0.35)/0.02))-v(q0))*1e-4
Csw0 q0 vss 1f
Rsw0_leak q0 vss 100Meg
Bmw1 vss mw1 i=(1-u(v(wck)-0.35))*(0.35*(1+tanh((v(s6)-0.35)/0.02))-v(mw1))*1e-4
Cmw1 mw1 vss 1f
Rmw1_leak mw1 vss 100Meg
Bsw1 vss q1 i=u(v(wck)-0.35)*(0.35*(1+tanh((v(mw1)-0.35)/0.02))-v(q1))*1e-4
Csw1 q1 vss 1f
Rsw1_leak q1 vss 100Meg
Bmw2 vss mw2 i=(1-u(v(wck)-0.35))*(0.35*(1+tanh((v(s5)-0.35)/0.02))-v(mw2))*1e-4
Cmw2 mw2 vss 1f
Rmw2_leak mw2 vss 100Meg
Bsw2 vss q2 i=u(v(wck)-0.35)*(0.35*(1+tanh((v(mw2)-0.35)/0.02))-v(q2))*1e-4
Csw2 q2 vss 1f
Rsw2_leak q2 vss 100Meg
Bmw3 vss mw3 i=(1-u(v(wck)-0.35))*(0.35*(1+tanh((v(s4)-0.35)/0.02))-v(mw3))*1e-4
Cmw3 mw3 vss 1f
Rmw3_leak mw3 vss 100Meg
Bsw3 vss q3 i=u(v(wck)-0.35)*(0.35*(1+tanh((v(mw3)-0.35)/0.02))-v(q3))*1e-4
Csw3 q3 vss 1f
Rsw3_leak q3 vss 100Meg
Bmw4 vss mw4 i=(1-u(v(wck)-0.35))*(0.35*(1+tanh((v(s3)-0.35)/0.02))-v(mw4))*1e-4
Cmw4 mw4 vss 1f
Rmw4_leak mw4 vss 100Meg
Bsw4 vss q4 i=u(v(wck)-0.35)*(0.35*(1+tanh((v(mw4)-0.35)/0.02))-v(q4))*1e-4
Csw4 q4 vss 1f
Rsw4_leak q4 vss 100Meg
Bmw5 vss mw5 i=(1-u(v(wck)-0.35))*(0.35*(1+tanh((v(s2)-0.35)/0.02))-v(mw5))*1e-4
Cmw5 mw5 vss 1f
Rmw5_leak mw5 vss 100Meg
Bsw5 vss q5 i=u(v(wck)-0.35)*(0.35*(1+tanh((v(mw5)-0.35)/0.02))-v(q5))*1e-4
Csw5 q5 vss 1f
Rsw5_leak q5 vss 100Meg
Bmw6 vss mw6 i=(1-u(v(wck)-0.35))*(0.35*(1+tanh((v(s1)-0.35)/0.02))-v(mw6))*1e-4
Cmw6 mw6 vss 1f
Rmw6_leak mw6 vss 100Meg
Bsw6 vss q6 i=u(v(wck)-0.35)*(0.35*(1+tanh((v(mw6)-0.35)/0.02))-v(q6))*1e-4
Csw6 q6 vss 1f
Rsw6_leak q6 vss 100Meg
Bmw7 vss mw7 i=(1-u(v(wck)-0.35))*(0.35*(1+tanh((v(s0)-0.35)/0.02))-v(mw7))*1e-4
Cmw7 mw7 vss 1f
Rmw7_leak mw7 vss 100Meg
Bsw7 vss q7 i=u(v(wck)-0.35)*(0.35*(1+tanh((v(mw7)-0.35)/0.02))-v(q7))*1e-4
Csw7 q7 vss 1f
Rsw7_leak q7 vss 100Meg
.ends demux
