* cml_latch DC bench: tail drain voltage at the clock crossing, tail current and swing
.param i0 = 100u
.param swing = 0.3
.param shift_lc = 0.24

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

* replica bias: one data, clock and tail device held at the on-side voltages;
* the RC filter keeps the regulation loop from ringing in transient runs
Iref vdd rd {i0}
Xrd rd vdd rs 0 sg13_lv_nmos w=10.68u l=0.13u ng=6
Xrc rs ckh rt 0 sg13_lv_nmos w=16u l=0.13u ng=8
Xrt rt vbn 0 0 sg13_lv_nmos w=32u l=0.5u ng=16
Vref ref 0 {vdd - swing}
Breg regulated 0 V = 0.6 + 0.5 * tanh(20 * (v(rd) - v(ref)))
Rfilter regulated vbn 100k
Cfilter vbn 0 10p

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
