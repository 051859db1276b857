* rcdrv_a1_4 driving 16 rcsff_1 over the row's clock wire at 100 MHz, D alternating
VDD vdd 0 {vdd}

* A full swing, 100 ps ramps; D changes 6 ns after each rising edge of A
VA a 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
VD d 0 pulse(0 {vdd} 8n 100p 100p 9.9n 20n)

XDRV a 0 0 vdd vdd x rcdrv_a1_4
XNET x ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 ck8 ck9 ck10 ck11 ck12 ck13 ck14 ck15 clock_net

.include row_net.sp

XF0 ck0 d 0 0 vdd vdd q0 qn0 rcsff_1
CQ0 q0 0 5f
CQN0 qn0 0 5f
XF1 ck1 d 0 0 vdd vdd q1 qn1 rcsff_1
CQ1 q1 0 5f
CQN1 qn1 0 5f
XF2 ck2 d 0 0 vdd vdd q2 qn2 rcsff_1
CQ2 q2 0 5f
CQN2 qn2 0 5f
XF3 ck3 d 0 0 vdd vdd q3 qn3 rcsff_1
CQ3 q3 0 5f
CQN3 qn3 0 5f
XF4 ck4 d 0 0 vdd vdd q4 qn4 rcsff_1
CQ4 q4 0 5f
CQN4 qn4 0 5f
XF5 ck5 d 0 0 vdd vdd q5 qn5 rcsff_1
CQ5 q5 0 5f
CQN5 qn5 0 5f
XF6 ck6 d 0 0 vdd vdd q6 qn6 rcsff_1
CQ6 q6 0 5f
CQN6 qn6 0 5f
XF7 ck7 d 0 0 vdd vdd q7 qn7 rcsff_1
CQ7 q7 0 5f
CQN7 qn7 0 5f
XF8 ck8 d 0 0 vdd vdd q8 qn8 rcsff_1
CQ8 q8 0 5f
CQN8 qn8 0 5f
XF9 ck9 d 0 0 vdd vdd q9 qn9 rcsff_1
CQ9 q9 0 5f
CQN9 qn9 0 5f
XF10 ck10 d 0 0 vdd vdd q10 qn10 rcsff_1
CQ10 q10 0 5f
CQN10 qn10 0 5f
XF11 ck11 d 0 0 vdd vdd q11 qn11 rcsff_1
CQ11 q11 0 5f
CQN11 qn11 0 5f
XF12 ck12 d 0 0 vdd vdd q12 qn12 rcsff_1
CQ12 q12 0 5f
CQN12 qn12 0 5f
XF13 ck13 d 0 0 vdd vdd q13 qn13 rcsff_1
CQ13 q13 0 5f
CQN13 qn13 0 5f
XF14 ck14 d 0 0 vdd vdd q14 qn14 rcsff_1
CQ14 q14 0 5f
CQN14 qn14 0 5f
XF15 ck15 d 0 0 vdd vdd q15 qn15 rcsff_1
CQ15 q15 0 5f
CQN15 qn15 0 5f

.control
save v(a) v(d) v(x) v(ck0) v(ck1) v(ck2) v(ck3) v(ck4) v(ck5) v(ck6) v(ck7) v(ck8) v(ck9) v(ck10) v(ck11) v(ck12) v(ck13) v(ck14) v(ck15) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
tran 10p 60n
set wr_singlescale
set wr_vecnames
wrdata clock.txt v(a) v(d) v(x) v(ck0) v(ck1) v(ck2) v(ck3) v(ck4) v(ck5) v(ck6) v(ck7) v(ck8) v(ck9) v(ck10) v(ck11) v(ck12) v(ck13) v(ck14) v(ck15) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.endc
.end
