* rcsff_1 clock-to-Q against the CLK high level at ss, 1.60 V, -40 C
* Schematic netlist (cdl/rcsff_1.cdl), 100 ps CLK edges, 5 fF on Q and Q_N.
* Five flops in one transient, each clocked at its own level, so that no
* reset is needed (a reset would put the temperature back to 27 C).
* The first edge loads a 1, the second a 0; clk_to_q is the second edge to
* Q falling through 0.8 V, and a flop that never falls did not capture.
* For the lvt comparison, XN1's model is changed to sky130_fd_pr__nfet_01v8_lvt
* in a copy of the CDL that the .include names instead.
* Run from the project's root after `make cells` and with the PDK path put in:
*   mkdir -p build/studies
*   sed "s|PDK_ROOT|$PDK_ROOT|" char/studies/n1_overdrive.sp > build/studies/n1.sp
*   cd build/studies && ngspice -b n1.sp
.lib PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.include ../cdl/rcsff_1.cdl
.temp -40
VDD vdd 0 1.6
VD d 0 pwl(0 1.6 7n 1.6 7.1n 0)
VC1 c1 0 pulse(0 0.80 2n 100p 100p 4.9n 10n)
VC2 c2 0 pulse(0 0.78 2n 100p 100p 4.9n 10n)
VC3 c3 0 pulse(0 0.76 2n 100p 100p 4.9n 10n)
VC4 c4 0 pulse(0 0.74 2n 100p 100p 4.9n 10n)
VC5 c5 0 pulse(0 0.72 2n 100p 100p 4.9n 10n)
X1 c1 d 0 0 vdd vdd q1 qn1 rcsff_1
X2 c2 d 0 0 vdd vdd q2 qn2 rcsff_1
X3 c3 d 0 0 vdd vdd q3 qn3 rcsff_1
X4 c4 d 0 0 vdd vdd q4 qn4 rcsff_1
X5 c5 d 0 0 vdd vdd q5 qn5 rcsff_1
C1 q1 0 5f
C2 q2 0 5f
C3 q3 0 5f
C4 q4 0 5f
C5 q5 0 5f
CN1 qn1 0 5f
CN2 qn2 0 5f
CN3 qn3 0 5f
CN4 qn4 0 5f
CN5 qn5 0 5f
.control
set num_threads=1
tran 5p 17n
meas tran loaded_080 find v(q1) at=11.9n
meas tran loaded_072 find v(q5) at=11.9n
meas tran fall_080 when v(q1)=0.8 fall=last
meas tran fall_078 when v(q2)=0.8 fall=last
meas tran fall_076 when v(q3)=0.8 fall=last
meas tran fall_074 when v(q4)=0.8 fall=last
meas tran fall_072 when v(q5)=0.8 fall=last
meas tran end_080 find v(q1) at=16.9n
meas tran end_078 find v(q2) at=16.9n
meas tran end_076 find v(q3) at=16.9n
meas tran end_074 find v(q4) at=16.9n
meas tran end_072 find v(q5) at=16.9n
.endc
.end
