* cml_dffand DC bench: tails of both latches and the clock buffer at the clock crossing, swing of each latch for A·B = 1 and A·B = 0 and LC high level with the clock high and low
.param swing = 0.3

Vdd vdd 0 {vdd}
Vh h 0 {vdd}
Vl l 0 {vdd - swing}

* Clock at its L1 crossing with A = B = 1. With B high the master's track current passes the clock,
* B and A devices in series, which leaves its tail a little lower than with B low.
Vckx ckx 0 {vdd - swing / 2}
Vssx vssx 0 0
Xcross h l h l ckx ckx qx qnx vbn vdd vssx cml_dffand

* Clock low, high and low again along a DC sweep of phase from 0 to 2, one flip-flop for each state
* of A and B. A holding latch has a balanced solution beside its two stable ones, which the operating
* point alone may find, so each latch takes its state while transparent and holds it as the sweep
* carries it on.
Vphase phase 0 0
Bck ckp 0 V = vdd - swing * abs(v(phase) - 1)
Bckn ckpn 0 V = vdd - swing * (1 - abs(v(phase) - 1))
Xa1b1 h l h l ckp ckpn qa1b1 qna1b1 vbn vdd 0 cml_dffand
Xa0b1 l h h l ckp ckpn qa0b1 qna0b1 vbn vdd 0 cml_dffand
Xa1b0 h l l h ckp ckpn qa1b0 qna1b0 vbn vdd 0 cml_dffand
Xa0b0 l h l h ckp ckpn qa0b0 qna0b0 vbn vdd 0 cml_dffand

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
* Clock high at phase 1 (point 20), low again at phase 2 (point 40). Each swing is taken in the
* sense of A·B, so every swing is positive in a good cell.
let swing_master_a1b1_high_mv = (v(xa1b1.m)[20] - v(xa1b1.m_n)[20]) * 1e3
let swing_master_a1b1_low_mv = (v(xa1b1.m)[40] - v(xa1b1.m_n)[40]) * 1e3
let swing_master_a0b1_high_mv = (v(xa0b1.m_n)[20] - v(xa0b1.m)[20]) * 1e3
let swing_master_a0b1_low_mv = (v(xa0b1.m_n)[40] - v(xa0b1.m)[40]) * 1e3
let swing_master_a1b0_high_mv = (v(xa1b0.m_n)[20] - v(xa1b0.m)[20]) * 1e3
let swing_master_a1b0_low_mv = (v(xa1b0.m_n)[40] - v(xa1b0.m)[40]) * 1e3
let swing_master_a0b0_high_mv = (v(xa0b0.m_n)[20] - v(xa0b0.m)[20]) * 1e3
let swing_master_a0b0_low_mv = (v(xa0b0.m_n)[40] - v(xa0b0.m)[40]) * 1e3
let swing_slave_a1b1_high_mv = (v(qa1b1)[20] - v(qna1b1)[20]) * 1e3
let swing_slave_a1b1_low_mv = (v(qa1b1)[40] - v(qna1b1)[40]) * 1e3
let swing_slave_a0b1_high_mv = (v(qna0b1)[20] - v(qa0b1)[20]) * 1e3
let swing_slave_a0b1_low_mv = (v(qna0b1)[40] - v(qa0b1)[40]) * 1e3
let swing_slave_a1b0_high_mv = (v(qna1b0)[20] - v(qa1b0)[20]) * 1e3
let swing_slave_a1b0_low_mv = (v(qna1b0)[40] - v(qa1b0)[40]) * 1e3
let swing_slave_a0b0_high_mv = (v(qna0b0)[20] - v(qa0b0)[20]) * 1e3
let swing_slave_a0b0_low_mv = (v(qna0b0)[40] - v(qa0b0)[40]) * 1e3
* the buffer's off output, CKI with the clock high and CKI_N with it low
let lc_shift_high_mv = (v(vdd)[20] - v(xa1b1.cki)[20]) * 1e3
let lc_shift_low_mv = (v(vdd)[40] - v(xa1b1.cki_n)[40]) * 1e3
* least of the two latches, of the swings and of the two shifts
let tails_vds = vector(2)
let tails_vds[0] = tail_vds_master_v
let tails_vds[1] = tail_vds_slave_v
let tail_vds_v = vecmin(tails_vds)
let tails = vector(2)
let tails[0] = tail_master_ua
let tails[1] = tail_slave_ua
let tail_ua = vecmin(tails)
let ones = vector(2)
let ones[0] = swing_master_a1b1_high_mv
let ones[1] = swing_master_a1b1_low_mv
let swing_one_mv = vecmin(ones)
let zeros = vector(6)
let zeros[0] = swing_master_a0b1_high_mv
let zeros[1] = swing_master_a0b1_low_mv
let zeros[2] = swing_master_a1b0_high_mv
let zeros[3] = swing_master_a1b0_low_mv
let zeros[4] = swing_master_a0b0_high_mv
let zeros[5] = swing_master_a0b0_low_mv
let swing_zero_mv = vecmin(zeros)
let slaves = vector(8)
let slaves[0] = swing_slave_a1b1_high_mv
let slaves[1] = swing_slave_a1b1_low_mv
let slaves[2] = swing_slave_a0b1_high_mv
let slaves[3] = swing_slave_a0b1_low_mv
let slaves[4] = swing_slave_a1b0_high_mv
let slaves[5] = swing_slave_a1b0_low_mv
let slaves[6] = swing_slave_a0b0_high_mv
let slaves[7] = swing_slave_a0b0_low_mv
let swing_slave_mv = vecmin(slaves)
let swings = vector(3)
let swings[0] = swing_one_mv
let swings[1] = swing_zero_mv
let swings[2] = swing_slave_mv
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
echo "swing_master_a1b1_high_mv = $&swing_master_a1b1_high_mv"
echo "swing_master_a1b1_low_mv = $&swing_master_a1b1_low_mv"
echo "swing_master_a0b1_high_mv = $&swing_master_a0b1_high_mv"
echo "swing_master_a0b1_low_mv = $&swing_master_a0b1_low_mv"
echo "swing_master_a1b0_high_mv = $&swing_master_a1b0_high_mv"
echo "swing_master_a1b0_low_mv = $&swing_master_a1b0_low_mv"
echo "swing_master_a0b0_high_mv = $&swing_master_a0b0_high_mv"
echo "swing_master_a0b0_low_mv = $&swing_master_a0b0_low_mv"
echo "swing_slave_a1b1_high_mv = $&swing_slave_a1b1_high_mv"
echo "swing_slave_a1b1_low_mv = $&swing_slave_a1b1_low_mv"
echo "swing_slave_a0b1_high_mv = $&swing_slave_a0b1_high_mv"
echo "swing_slave_a0b1_low_mv = $&swing_slave_a0b1_low_mv"
echo "swing_slave_a1b0_high_mv = $&swing_slave_a1b0_high_mv"
echo "swing_slave_a1b0_low_mv = $&swing_slave_a1b0_low_mv"
echo "swing_slave_a0b0_high_mv = $&swing_slave_a0b0_high_mv"
echo "swing_slave_a0b0_low_mv = $&swing_slave_a0b0_low_mv"
echo "swing_one_mv = $&swing_one_mv"
echo "swing_zero_mv = $&swing_zero_mv"
echo "swing_slave_mv = $&swing_slave_mv"
echo "swing_mv = $&swing_mv"
echo "lc_shift_high_mv = $&lc_shift_high_mv"
echo "lc_shift_low_mv = $&lc_shift_low_mv"
echo "lc_shift_mv = $&lc_shift_mv"
echo "lc_high_v = $&lc_high_v"
.endc
.end
