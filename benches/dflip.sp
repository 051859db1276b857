* rcsff_1 hold with CLK high: D flips 200 ps after P and PB separate, CLK then stays at vchar for 20 us
VDD vdd 0 {vdd}
VCLK clk 0 pwl(0 0 2n 0 2.1n {vchar} 6.9n {vchar} 7n 0 12n 0 12.1n {vchar})
VD1 d1 0 pwl(0 0 9n 0 9.1n {vdd})
VD0 d0 0 pwl(0 {vdd} 9n {vdd} 9.1n 0)

* X1 takes 0 then 1, X0 takes 1 then 0
X1 clk d1 0 0 vdd vdd q1 qn1 rcsff_1
X0 clk d0 0 0 vdd vdd q0 qn0 rcsff_1
CQ1 q1 0 5f
CQN1 qn1 0 5f
CQ0 q0 0 5f
CQN0 qn0 0 5f

.control
save v(clk) v(vdd) v(d1) v(d0) v(q1) v(q0) v(x1.p) v(x1.pb) v(x0.p) v(x0.pb)

* separation on the judged edge, D held. This run takes the judged run's
* steps up to the flip, so both separate at the same time.
tran 10p 22n 0 2n
let rail = v(vdd)[0]
let level = 0.1 * rail
let split1 = abs(v(x1.p) - v(x1.pb))
let split0 = abs(v(x0.p) - v(x0.pb))
meas tran sep1 when split1=level rise=1 td=12n
meas tran sep0 when split0=level rise=1 td=12n

* D flips over 100 ps centred 200 ps after the separation. Altering the
* pwl needs no reset, so the second run keeps all that the header set.
let from1 = sep1 + 150p
let to1 = sep1 + 250p
let from0 = sep0 + 150p
let to0 = sep0 + 250p
alter @vd1[pwl] = [ 0 0 9n 0 9.1n $&rail $&from1 $&rail $&to1 0 ]
alter @vd0[pwl] = [ 0 $&rail 9n $&rail 9.1n 0 $&from0 0 $&to0 $&rail ]

* judged run, 20 us past the later flip
let stop = max(to1, to0) + 20u
tran 10p $&stop 0 2n
set wr_singlescale
set wr_vecnames
wrdata dflip.txt v(clk) v(d1) v(x1.p) v(x1.pb) v(q1) v(d0) v(x0.p) v(x0.pb) v(q0)
.endc
.end
