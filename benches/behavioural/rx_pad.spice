* Behavioural pad
.subckt rx_pad padp padn vss
Cp padp vss 200f
Cn padn vss 200f
.ends rx_pad
