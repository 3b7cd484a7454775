* cml_dff DC bench: tails of both latches and the clock buffer at the clock crossing, swing of each latch and LC high level with the clock high and low
.param swing = 0.3

Vdd vdd 0 {vdd}
Vd d 0 {vdd}
Vdn dn 0 {vdd - swing}

* clock at its L1 crossing
Vckx ckx 0 {vdd - swing / 2}
Vssx vssx 0 0
Xcross d dn ckx ckx qx qnx vbn vdd vssx cml_dff

* Clock low, high and low again along a DC sweep of phase from 0 to 2. A holding latch has a
* balanced solution beside its two stable ones, which the operating point alone may find, so each
* latch takes its state while transparent and holds it as the sweep carries it on.
Vphase phase 0 0
Bck ckp 0 V = vdd - swing * abs(v(phase) - 1)
Bckn ckpn 0 V = vdd - swing * (1 - abs(v(phase) - 1))
Xseq d dn ckp ckpn qs qns vbn vdd 0 cml_dff

Xbias vdd vbn 0 replica_bias

* The supply current of the cell holds the buffer's tail as well, so the tail current of each latch
* is the current of its two loads and the buffer's that of its two common-mode resistors. Each is
* read from a copy of the drawn rppd (body at VSS) held at the voltages of the part it copies, so no
* resistance value is assumed. The three must add up to the cell's own supply current, which catches
* a layout whose resistors differ from the copies.
Vcm vdd cm 0
Xcm cm cmb 0 rppd w=0.75u l=5.59u
Ecm cmb 0 xcross.m 0 1
Vcmn vdd cmn 0
Xcmn cmn cmnb 0 rppd w=0.75u l=5.59u
Ecmn cmnb 0 xcross.m_n 0 1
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

.control
dc vphase 0 2 0.05
* at the clock crossing
let tail_vds_master_v = v(xcross.tm)[0]
let tail_vds_slave_v = v(xcross.ts)[0]
let tail_master_ua = (i(vcm)[0] + i(vcmn)[0]) * 1e6
let tail_slave_ua = (i(vcq)[0] + i(vcqn)[0]) * 1e6
let buffer_tail_vds_v = v(xcross.tb)[0]
let buffer_ua = (i(vcl)[0] + i(vcr)[0]) * 1e6
let cell_ua = i(vssx)[0] * 1e6
* clock high at phase 1 (point 20), low again at phase 2 (point 40); every swing is positive in a good cell
let swing_master_high_mv = (v(xseq.m)[20] - v(xseq.m_n)[20]) * 1e3
let swing_slave_high_mv = (v(qs)[20] - v(qns)[20]) * 1e3
let swing_master_low_mv = (v(xseq.m)[40] - v(xseq.m_n)[40]) * 1e3
let swing_slave_low_mv = (v(qs)[40] - v(qns)[40]) * 1e3
* the buffer's off output, CKI with the clock high and CKI_N with it low
let lc_shift_high_mv = (v(vdd)[20] - v(xseq.cki)[20]) * 1e3
let lc_shift_low_mv = (v(vdd)[40] - v(xseq.cki_n)[40]) * 1e3
* least of the two latches, of the four swings and of the two shifts
let tails_vds = vector(2)
let tails_vds[0] = tail_vds_master_v
let tails_vds[1] = tail_vds_slave_v
let tail_vds_v = vecmin(tails_vds)
let tails = vector(2)
let tails[0] = tail_master_ua
let tails[1] = tail_slave_ua
let tail_ua = vecmin(tails)
let swings = vector(4)
let swings[0] = swing_master_low_mv
let swings[1] = swing_slave_low_mv
let swings[2] = swing_master_high_mv
let swings[3] = swing_slave_high_mv
let swing_mv = vecmin(swings)
let shifts = vector(2)
let shifts[0] = lc_shift_high_mv
let shifts[1] = lc_shift_low_mv
let lc_shift_mv = vecmin(shifts)
let lc_high_v = v(vdd)[0] - lc_shift_mv / 1e3
echo "tail_vds_master_v = $&tail_vds_master_v"
echo "tail_vds_slave_v = $&tail_vds_slave_v"
echo "tail_vds_v = $&tail_vds_v"
echo "tail_master_ua = $&tail_master_ua"
echo "tail_slave_ua = $&tail_slave_ua"
echo "tail_ua = $&tail_ua"
echo "buffer_tail_vds_v = $&buffer_tail_vds_v"
echo "buffer_ua = $&buffer_ua"
echo "cell_ua = $&cell_ua"
echo "swing_master_low_mv = $&swing_master_low_mv"
echo "swing_slave_low_mv = $&swing_slave_low_mv"
echo "swing_master_high_mv = $&swing_master_high_mv"
echo "swing_slave_high_mv = $&swing_slave_high_mv"
echo "swing_mv = $&swing_mv"
echo "lc_shift_high_mv = $&lc_shift_high_mv"
echo "lc_shift_low_mv = $&lc_shift_low_mv"
echo "lc_shift_mv = $&lc_shift_mv"
echo "lc_high_v = $&lc_high_v"
.endc
.end
