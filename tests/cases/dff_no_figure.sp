* cml_dff bench that prints no figure
Vdd vdd 0 {vdd}
Vd d 0 {vdd}
Vdn dn 0 {vdd - 0.3}
Vck ck 0 {vdd}
Vckn ckn 0 {vdd - 0.3}
Xdff d dn ck ckn q qn vbn vdd 0 cml_dff
Xbias vdd vbn 0 replica_bias

.control
op
.endc
.end
