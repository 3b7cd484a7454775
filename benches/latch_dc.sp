* cml_latch DC bench: tail drain voltage at the clock crossing, tail current and swing
.param swing = 0.3
.param shift_lc = 0.16

Vdd vdd 0 {vdd}
Vd d 0 {vdd}
Vdn dn 0 {vdd - swing}

* clock at its crossing
Vckx ckx 0 {vdd - shift_lc - swing / 2}
Vssx vssx 0 0
Xcross d dn ckx ckx qx qnx vbn vdd vssx cml_latch

* clock high
Vckh ckh 0 {vdd - shift_lc}
Vckl ckl 0 {vdd - shift_lc - swing}
Vssh vssh 0 0
Xhigh d dn ckh ckl qh qnh vbn vdd vssh cml_latch

Xbias vdd vbn 0 replica_bias

.control
op
let tail_vds_v = v(xcross.tail)
let tail_ua = i(vssx) * 1e6
let tail_high_ua = i(vssh) * 1e6
let swing_mv = (v(qh) - v(qnh)) * 1e3
echo "tail_vds_v = $&tail_vds_v"
echo "tail_ua = $&tail_ua"
echo "tail_high_ua = $&tail_high_ua"
echo "swing_mv = $&swing_mv"
.endc
.end
