* Behavioural bias
.subckt ibias iref nctle idac vdd vss params: wire_cap=0.15f
Rref iref vss 15k
Rctle nctle vss 1Meg
Vctle nctle vss 0.3
Ridac idac vss 1Meg
.ends ibias
