* rcsff_1 after extraction: loads a 1, then a 0, at one corner
* Netlist from `signoff extract` (build/extracted/rcsff_1.spice), 100 ps CLK
* edges to the corner's vclk, 5 fF on Q and Q_N. q_fall is Q falling through
* 0.8 V after the second edge at 12 ns; cleared must end near 0.
* Run from the project's root after `make extract`, for example at ss -40 C:
*   mkdir -p build/studies
*   sed -e "s|PDK_ROOT|$PDK_ROOT|" -e "s|PROCESS|ss|" -e "s|TEMP|-40|" \
*       -e "s|VDDVALUE|1.6|" -e "s|VCLKVALUE|0.80|" char/studies/rcsff_extracted.sp \
*       > build/studies/extracted.sp
*   cd build/studies && ngspice -b extracted.sp
.lib PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice PROCESS
.include ../extracted/rcsff_1.spice
.temp TEMP
.param vdd=VDDVALUE vclk=VCLKVALUE
VDD vdd 0 {vdd}
VD d 0 pwl(0 {vdd} 7n {vdd} 7.1n 0)
VC c 0 pulse(0 {vclk} 2n 100p 100p 4.9n 10n)
X1 c d 0 0 vdd vdd q qn rcsff_1
C1 q 0 5f
C2 qn 0 5f
.control
set num_threads=1
tran 5p 17n
meas tran loaded find v(q) at=11.9n
meas tran cleared find v(q) at=16.9n
meas tran q_fall when v(q)=0.8 fall=last
.endc
.end
