* rc step for the last_point tests, whose run writes rc_last_point.raw
v1 in 0 pwl(0 0 1p 1)
r1 in out 1k
c1 out 0 1p
.control
set filetype=ascii
tran 10p 2n 1.95n 10p
write rc_last_point.raw
quit
.endc
.end
