* Receiver pad and ESD load
.subckt rx_pad padp padn vss params: wire_cap=0.15f
Cpadp padp vss {200f*cap_scale}
Cpadn padn vss {200f*cap_scale}
.ends rx_pad
