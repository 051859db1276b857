* Row clock net, 160 um of met2 at 0.14 um: a 20 um lead from the driver, then
* one 7.36 um segment and a 1.4 um drop to CLK for each flop. The tech LEF gives
* 0.893 ohm/um and 0.078 fF/um to ground; C is doubled for the neighbouring
* tracks at minimum pitch on both sides.
.param rwire = 0.893
.param cwire = 0.156f
.subckt clock_net x t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
RL x t {20 * rwire}
CLX x 0 {10 * cwire}
CLT t 0 {10 * cwire}
R0 t t0 {7.36 * rwire}
C0 t0 0 {8.76 * cwire}
R1 t0 t1 {7.36 * rwire}
C1 t1 0 {8.76 * cwire}
R2 t1 t2 {7.36 * rwire}
C2 t2 0 {8.76 * cwire}
R3 t2 t3 {7.36 * rwire}
C3 t3 0 {8.76 * cwire}
R4 t3 t4 {7.36 * rwire}
C4 t4 0 {8.76 * cwire}
R5 t4 t5 {7.36 * rwire}
C5 t5 0 {8.76 * cwire}
R6 t5 t6 {7.36 * rwire}
C6 t6 0 {8.76 * cwire}
R7 t6 t7 {7.36 * rwire}
C7 t7 0 {8.76 * cwire}
R8 t7 t8 {7.36 * rwire}
C8 t8 0 {8.76 * cwire}
R9 t8 t9 {7.36 * rwire}
C9 t9 0 {8.76 * cwire}
R10 t9 t10 {7.36 * rwire}
C10 t10 0 {8.76 * cwire}
R11 t10 t11 {7.36 * rwire}
C11 t11 0 {8.76 * cwire}
R12 t11 t12 {7.36 * rwire}
C12 t12 0 {8.76 * cwire}
R13 t12 t13 {7.36 * rwire}
C13 t13 0 {8.76 * cwire}
R14 t13 t14 {7.36 * rwire}
C14 t14 0 {8.76 * cwire}
R15 t14 t15 {7.36 * rwire}
C15 t15 0 {8.76 * cwire}
.ends clock_net
