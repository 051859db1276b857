* rcsff_1 VPWR current with CLK held at vclk after evaluation, one flop for each stored value
VCLK clk 0 pwl(0 0 2n 0 2.1n {vclk})
VDD1 vdd1 0 {vdd}
VDD0 vdd0 0 {vdd}
VD1 d1 0 {vdd}

* each flop has its own supply, so that each current is read alone
X1 clk d1 0 0 vdd1 vdd1 q1 qn1 rcsff_1
X0 clk 0 0 0 vdd0 vdd0 q0 qn0 rcsff_1
CQ1 q1 0 5f
CQN1 qn1 0 5f
CQ0 q0 0 5f
CQN0 qn0 0 5f

* Gear integration: the trapezoidal rule rings on the long steps of the hold
.option method=gear

.control
save v(clk) v(q1) v(q0) i(vdd1) i(vdd0)
tran 1n 5u 0 20n
set wr_singlescale
set wr_vecnames
wrdata leak.txt v(clk) v(q1) v(q0) i(vdd1) i(vdd0)
.endc
.end
