* Behavioural termination
.subckt rx_term inp inn vss
Rp inp ct 50
Rn inn ct 50
Cct ct vss 10p
.ends rx_term
