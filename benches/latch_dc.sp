* cml_latch DC bench: latch and clock buffer tails at the clock crossing, swing and LC high level with the clock settled
.param swing = 0.3

Vdd vdd 0 {vdd}
Vd d 0 {vdd}
Vdn dn 0 {vdd - swing}

* clock at its L1 crossing
Vckx ckx 0 {vdd - swing / 2}
Vssx vssx 0 0
Xcross d dn ckx ckx qx qnx vbn vdd vssx cml_latch

* clock high, and low
Vckh ckh 0 {vdd}
Vckl ckl 0 {vdd - swing}
Xhigh d dn ckh ckl qh qnh vbn vdd 0 cml_latch
Xlow d dn ckl ckh ql qnl vbn vdd 0 cml_latch

Xbias vdd vbn 0 replica_bias

* The supply current of the cell holds the buffer's tail as well, so the latch's tail current is
* the current of its two loads and the buffer's that of its two common-mode resistors. Each is read
* from a copy of the drawn rppd (body at VSS) held at the voltages of the part it copies, so no
* resistance value is assumed. Latch and buffer must add up to the cell's own supply current, which
* catches a layout whose resistors differ from the copies.
Vcq vdd cq 0
Xcq cq cqb 0 rppd w=0.75u l=5.59u
Ecq cqb 0 qx 0 1
Vcqn vdd cqn 0
Xcqn cqn cqnb 0 rppd w=0.75u l=5.59u
Ecqn cqnb 0 qnx 0 1
Vcl vdd cl 0
Xcl cl clb 0 rppd w=0.5u l=3.52u
Ecl clb 0 xcross.cmb 0 1
Vcr vdd cr 0
Xcr cr crb 0 rppd w=0.5u l=3.52u
Ecr crb 0 xcross.cmb 0 1

* loads of the latch with the clock high
Vhq vdd hq 0
Xhq hq hqb 0 rppd w=0.75u l=5.59u
Ehq hqb 0 qh 0 1
Vhqn vdd hqn 0
Xhqn hqn hqnb 0 rppd w=0.75u l=5.59u
Ehqn hqnb 0 qnh 0 1

.control
op
* at the clock crossing
let tail_vds_v = v(xcross.tail)
let tail_ua = (i(vcq) + i(vcqn)) * 1e6
let buffer_tail_vds_v = v(xcross.tb)
let buffer_ua = (i(vcl) + i(vcr)) * 1e6
let cell_ua = i(vssx) * 1e6
* clock high
let tail_high_ua = (i(vhq) + i(vhqn)) * 1e6
let swing_mv = (v(qh) - v(qnh)) * 1e3
* the buffer's off output, CKI with the clock high and CKI_N with it low
let lc_shift_high_mv = (v(vdd) - v(xhigh.cki)) * 1e3
let lc_shift_low_mv = (v(vdd) - v(xlow.cki_n)) * 1e3
let shifts = vector(2)
let shifts[0] = lc_shift_high_mv
let shifts[1] = lc_shift_low_mv
let lc_shift_mv = vecmin(shifts)
let lc_high_v = v(vdd) - lc_shift_mv / 1e3
echo "tail_vds_v = $&tail_vds_v"
echo "tail_ua = $&tail_ua"
echo "tail_high_ua = $&tail_high_ua"
echo "swing_mv = $&swing_mv"
echo "buffer_tail_vds_v = $&buffer_tail_vds_v"
echo "buffer_ua = $&buffer_ua"
echo "cell_ua = $&cell_ua"
echo "lc_shift_high_mv = $&lc_shift_high_mv"
echo "lc_shift_low_mv = $&lc_shift_low_mv"
echo "lc_shift_mv = $&lc_shift_mv"
echo "lc_high_v = $&lc_high_v"
.endc
.end
