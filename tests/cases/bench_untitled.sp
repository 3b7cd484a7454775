Vdd vdd 0 {vdd}
Xcross d dn ckx ckx qx qnx vbn vdd 0 cml_latch
.control
op
echo "tail_ua = 0"
.endc
.end
