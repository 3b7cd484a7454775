* cml_dffand bench that prints no figure
Vdd vdd 0 {vdd}
Vh h 0 {vdd}
Vl l 0 {vdd - 0.3}
Xdffand h l h l l h q qn vbn vdd 0 cml_dffand
Xbias vdd vbn 0 replica_bias

.control
op
.endc
.end
