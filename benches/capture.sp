* rcsff_1 capture under mismatch: 64 instances, ideal CLK edges to vchar and vchar - 40 mV
* Written by benches/capture_deck.tcl.
.option klu
.param vlow = {vchar - 0.04}
VDD vdd 0 {vdd}
VCLK clk 0 pwl(0 0 2n 0 2.1n {vchar} 6.9n {vchar} 7n 0 12n 0 12.1n {vchar} 16.9n {vchar} 17n 0 22n 0 22.1n {vchar} 26.9n {vchar} 27n 0 32n 0 32.1n {vlow} 36.9n {vlow} 37n 0 42n 0 42.1n {vlow} 46.9n {vlow} 47n 0)
VD d 0 pwl(0 0 11n 0 11.1n {vdd} 21n {vdd} 21.1n 0 31n 0 31.1n {vdd} 41n {vdd} 41.1n 0)

.subckt capture_flop clk d vdd q
X1 clk d 0 0 vdd vdd q qn rcsff_1
CQ q 0 5f
CQN qn 0 5f
.ends capture_flop

XF0 clk d vdd q0 capture_flop
XF1 clk d vdd q1 capture_flop
XF2 clk d vdd q2 capture_flop
XF3 clk d vdd q3 capture_flop
XF4 clk d vdd q4 capture_flop
XF5 clk d vdd q5 capture_flop
XF6 clk d vdd q6 capture_flop
XF7 clk d vdd q7 capture_flop
XF8 clk d vdd q8 capture_flop
XF9 clk d vdd q9 capture_flop
XF10 clk d vdd q10 capture_flop
XF11 clk d vdd q11 capture_flop
XF12 clk d vdd q12 capture_flop
XF13 clk d vdd q13 capture_flop
XF14 clk d vdd q14 capture_flop
XF15 clk d vdd q15 capture_flop
XF16 clk d vdd q16 capture_flop
XF17 clk d vdd q17 capture_flop
XF18 clk d vdd q18 capture_flop
XF19 clk d vdd q19 capture_flop
XF20 clk d vdd q20 capture_flop
XF21 clk d vdd q21 capture_flop
XF22 clk d vdd q22 capture_flop
XF23 clk d vdd q23 capture_flop
XF24 clk d vdd q24 capture_flop
XF25 clk d vdd q25 capture_flop
XF26 clk d vdd q26 capture_flop
XF27 clk d vdd q27 capture_flop
XF28 clk d vdd q28 capture_flop
XF29 clk d vdd q29 capture_flop
XF30 clk d vdd q30 capture_flop
XF31 clk d vdd q31 capture_flop
XF32 clk d vdd q32 capture_flop
XF33 clk d vdd q33 capture_flop
XF34 clk d vdd q34 capture_flop
XF35 clk d vdd q35 capture_flop
XF36 clk d vdd q36 capture_flop
XF37 clk d vdd q37 capture_flop
XF38 clk d vdd q38 capture_flop
XF39 clk d vdd q39 capture_flop
XF40 clk d vdd q40 capture_flop
XF41 clk d vdd q41 capture_flop
XF42 clk d vdd q42 capture_flop
XF43 clk d vdd q43 capture_flop
XF44 clk d vdd q44 capture_flop
XF45 clk d vdd q45 capture_flop
XF46 clk d vdd q46 capture_flop
XF47 clk d vdd q47 capture_flop
XF48 clk d vdd q48 capture_flop
XF49 clk d vdd q49 capture_flop
XF50 clk d vdd q50 capture_flop
XF51 clk d vdd q51 capture_flop
XF52 clk d vdd q52 capture_flop
XF53 clk d vdd q53 capture_flop
XF54 clk d vdd q54 capture_flop
XF55 clk d vdd q55 capture_flop
XF56 clk d vdd q56 capture_flop
XF57 clk d vdd q57 capture_flop
XF58 clk d vdd q58 capture_flop
XF59 clk d vdd q59 capture_flop
XF60 clk d vdd q60 capture_flop
XF61 clk d vdd q61 capture_flop
XF62 clk d vdd q62 capture_flop
XF63 clk d vdd q63 capture_flop

.control
save v(clk) v(d) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(q16) v(q17) v(q18) v(q19) v(q20) v(q21) v(q22) v(q23) v(q24) v(q25) v(q26) v(q27) v(q28) v(q29) v(q30) v(q31) v(q32) v(q33) v(q34) v(q35) v(q36) v(q37) v(q38) v(q39) v(q40) v(q41) v(q42) v(q43) v(q44) v(q45) v(q46) v(q47) v(q48) v(q49) v(q50) v(q51) v(q52) v(q53) v(q54) v(q55) v(q56) v(q57) v(q58) v(q59) v(q60) v(q61) v(q62) v(q63)
tran 50p 51n
set wr_singlescale
set wr_vecnames
wrdata capture.txt v(clk) v(d) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(q16) v(q17) v(q18) v(q19) v(q20) v(q21) v(q22) v(q23) v(q24) v(q25) v(q26) v(q27) v(q28) v(q29) v(q30) v(q31) v(q32) v(q33) v(q34) v(q35) v(q36) v(q37) v(q38) v(q39) v(q40) v(q41) v(q42) v(q43) v(q44) v(q45) v(q46) v(q47) v(q48) v(q49) v(q50) v(q51) v(q52) v(q53) v(q54) v(q55) v(q56) v(q57) v(q58) v(q59) v(q60) v(q61) v(q62) v(q63)
.endc
.end
