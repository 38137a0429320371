# Sampler offset run stopped at ff

The 16-seed sampler offset deck first stopped at ff with a time step too small, at the clock node shared by every copy and then at an unloaded output of a load inverter. Each copy now has its own clock driver through its own source resistance, and every bench net carries the 0.15 fF wire load, as the cells' own nets do. The sampler offset depends on the clock edge rate, so the tt and ss figures moved by up to 2 mV with the change (tt worst seed from 7.8 to 9.9 mV).
