* Clock energy of 16 rcsff_1 on rcdrv_a1_4 against 16 sky130_fd_sc_hd__dfxtp_1 on sky130_fd_sc_hd__clkbuf_4
.param per = 10n
.option reltol=1e-4

* Own supply for each group
VRC vrc 0 {vdd}
VKIT vkit 0 {vdd}

* A rises at 0.2 of each cycle. Each D moves at 0.8 of a cycle, before the
* edge of cycle k when (3 i + 7 k) mod 10 < 3, which gives both groups the same
* 6 changes in the 20 measured cycles (2 to 21) of every flop.
VA a 0 pulse(0 {vdd} {0.2*per} 100p 100p {0.5*per-100p} {per})
VD0 d0 0 pwl(0 0 {2.8*per} 0 {2.8*per+100p} {vdd} {5.8*per} {vdd} {5.8*per+100p} 0 {9.8*per} 0 {9.8*per+100p} {vdd} {12.8*per} {vdd} {12.8*per+100p} 0 {15.8*per} 0 {15.8*per+100p} {vdd} {19.8*per} {vdd} {19.8*per+100p} 0)
VD1 d1 0 pwl(0 0 {0.8*per} 0 {0.8*per+100p} {vdd} {3.8*per} {vdd} {3.8*per+100p} 0 {6.8*per} 0 {6.8*per+100p} {vdd} {10.8*per} {vdd} {10.8*per+100p} 0 {13.8*per} 0 {13.8*per+100p} {vdd} {16.8*per} {vdd} {16.8*per+100p} 0 {20.8*per} 0 {20.8*per+100p} {vdd})
VD2 d2 0 pwl(0 0 {1.8*per} 0 {1.8*per+100p} {vdd} {4.8*per} {vdd} {4.8*per+100p} 0 {7.8*per} 0 {7.8*per+100p} {vdd} {11.8*per} {vdd} {11.8*per+100p} 0 {14.8*per} 0 {14.8*per+100p} {vdd} {17.8*per} {vdd} {17.8*per+100p} 0)
VD3 d3 0 pwl(0 0 {2.8*per} 0 {2.8*per+100p} {vdd} {5.8*per} {vdd} {5.8*per+100p} 0 {8.8*per} 0 {8.8*per+100p} {vdd} {12.8*per} {vdd} {12.8*per+100p} 0 {15.8*per} 0 {15.8*per+100p} {vdd} {18.8*per} {vdd} {18.8*per+100p} 0)
VD4 d4 0 pwl(0 0 {3.8*per} 0 {3.8*per+100p} {vdd} {6.8*per} {vdd} {6.8*per+100p} 0 {9.8*per} 0 {9.8*per+100p} {vdd} {13.8*per} {vdd} {13.8*per+100p} 0 {16.8*per} 0 {16.8*per+100p} {vdd} {19.8*per} {vdd} {19.8*per+100p} 0)
VD5 d5 0 pwl(0 0 {0.8*per} 0 {0.8*per+100p} {vdd} {4.8*per} {vdd} {4.8*per+100p} 0 {7.8*per} 0 {7.8*per+100p} {vdd} {10.8*per} {vdd} {10.8*per+100p} 0 {14.8*per} 0 {14.8*per+100p} {vdd} {17.8*per} {vdd} {17.8*per+100p} 0 {20.8*per} 0 {20.8*per+100p} {vdd})
VD6 d6 0 pwl(0 0 {1.8*per} 0 {1.8*per+100p} {vdd} {5.8*per} {vdd} {5.8*per+100p} 0 {8.8*per} 0 {8.8*per+100p} {vdd} {11.8*per} {vdd} {11.8*per+100p} 0 {15.8*per} 0 {15.8*per+100p} {vdd} {18.8*per} {vdd} {18.8*per+100p} 0)
VD7 d7 0 pwl(0 0 {2.8*per} 0 {2.8*per+100p} {vdd} {6.8*per} {vdd} {6.8*per+100p} 0 {9.8*per} 0 {9.8*per+100p} {vdd} {12.8*per} {vdd} {12.8*per+100p} 0 {16.8*per} 0 {16.8*per+100p} {vdd} {19.8*per} {vdd} {19.8*per+100p} 0)
VD8 d8 0 pwl(0 0 {0.8*per} 0 {0.8*per+100p} {vdd} {3.8*per} {vdd} {3.8*per+100p} 0 {7.8*per} 0 {7.8*per+100p} {vdd} {10.8*per} {vdd} {10.8*per+100p} 0 {13.8*per} 0 {13.8*per+100p} {vdd} {17.8*per} {vdd} {17.8*per+100p} 0 {20.8*per} 0 {20.8*per+100p} {vdd})
VD9 d9 0 pwl(0 0 {1.8*per} 0 {1.8*per+100p} {vdd} {4.8*per} {vdd} {4.8*per+100p} 0 {8.8*per} 0 {8.8*per+100p} {vdd} {11.8*per} {vdd} {11.8*per+100p} 0 {14.8*per} 0 {14.8*per+100p} {vdd} {18.8*per} {vdd} {18.8*per+100p} 0)
VD10 d10 0 pwl(0 0 {2.8*per} 0 {2.8*per+100p} {vdd} {5.8*per} {vdd} {5.8*per+100p} 0 {9.8*per} 0 {9.8*per+100p} {vdd} {12.8*per} {vdd} {12.8*per+100p} 0 {15.8*per} 0 {15.8*per+100p} {vdd} {19.8*per} {vdd} {19.8*per+100p} 0)
VD11 d11 0 pwl(0 0 {0.8*per} 0 {0.8*per+100p} {vdd} {3.8*per} {vdd} {3.8*per+100p} 0 {6.8*per} 0 {6.8*per+100p} {vdd} {10.8*per} {vdd} {10.8*per+100p} 0 {13.8*per} 0 {13.8*per+100p} {vdd} {16.8*per} {vdd} {16.8*per+100p} 0 {20.8*per} 0 {20.8*per+100p} {vdd})
VD12 d12 0 pwl(0 0 {1.8*per} 0 {1.8*per+100p} {vdd} {4.8*per} {vdd} {4.8*per+100p} 0 {7.8*per} 0 {7.8*per+100p} {vdd} {11.8*per} {vdd} {11.8*per+100p} 0 {14.8*per} 0 {14.8*per+100p} {vdd} {17.8*per} {vdd} {17.8*per+100p} 0)
VD13 d13 0 pwl(0 0 {2.8*per} 0 {2.8*per+100p} {vdd} {5.8*per} {vdd} {5.8*per+100p} 0 {8.8*per} 0 {8.8*per+100p} {vdd} {12.8*per} {vdd} {12.8*per+100p} 0 {15.8*per} 0 {15.8*per+100p} {vdd} {18.8*per} {vdd} {18.8*per+100p} 0)
VD14 d14 0 pwl(0 0 {3.8*per} 0 {3.8*per+100p} {vdd} {6.8*per} {vdd} {6.8*per+100p} 0 {9.8*per} 0 {9.8*per+100p} {vdd} {13.8*per} {vdd} {13.8*per+100p} 0 {16.8*per} 0 {16.8*per+100p} {vdd} {19.8*per} {vdd} {19.8*per+100p} 0)
VD15 d15 0 pwl(0 0 {0.8*per} 0 {0.8*per+100p} {vdd} {4.8*per} {vdd} {4.8*per+100p} 0 {7.8*per} 0 {7.8*per+100p} {vdd} {10.8*per} {vdd} {10.8*per+100p} 0 {14.8*per} 0 {14.8*per+100p} {vdd} {17.8*per} {vdd} {17.8*per+100p} 0 {20.8*per} 0 {20.8*per+100p} {vdd})

* reduced swing
XDRV a 0 0 vrc vrc xr rcdrv_a1_4
XNETR xr cr0 cr1 cr2 cr3 cr4 cr5 cr6 cr7 cr8 cr9 cr10 cr11 cr12 cr13 cr14 cr15 clock_net
VCKR cr0 ckr 0
XR0 ckr d0 0 0 vrc vrc qr0 qnr0 rcsff_1
CQR0 qr0 0 5f
XR1 cr1 d1 0 0 vrc vrc qr1 qnr1 rcsff_1
CQR1 qr1 0 5f
XR2 cr2 d2 0 0 vrc vrc qr2 qnr2 rcsff_1
CQR2 qr2 0 5f
XR3 cr3 d3 0 0 vrc vrc qr3 qnr3 rcsff_1
CQR3 qr3 0 5f
XR4 cr4 d4 0 0 vrc vrc qr4 qnr4 rcsff_1
CQR4 qr4 0 5f
XR5 cr5 d5 0 0 vrc vrc qr5 qnr5 rcsff_1
CQR5 qr5 0 5f
XR6 cr6 d6 0 0 vrc vrc qr6 qnr6 rcsff_1
CQR6 qr6 0 5f
XR7 cr7 d7 0 0 vrc vrc qr7 qnr7 rcsff_1
CQR7 qr7 0 5f
XR8 cr8 d8 0 0 vrc vrc qr8 qnr8 rcsff_1
CQR8 qr8 0 5f
XR9 cr9 d9 0 0 vrc vrc qr9 qnr9 rcsff_1
CQR9 qr9 0 5f
XR10 cr10 d10 0 0 vrc vrc qr10 qnr10 rcsff_1
CQR10 qr10 0 5f
XR11 cr11 d11 0 0 vrc vrc qr11 qnr11 rcsff_1
CQR11 qr11 0 5f
XR12 cr12 d12 0 0 vrc vrc qr12 qnr12 rcsff_1
CQR12 qr12 0 5f
XR13 cr13 d13 0 0 vrc vrc qr13 qnr13 rcsff_1
CQR13 qr13 0 5f
XR14 cr14 d14 0 0 vrc vrc qr14 qnr14 rcsff_1
CQR14 qr14 0 5f
XR15 cr15 d15 0 0 vrc vrc qr15 qnr15 rcsff_1
CQR15 qr15 0 5f

* kit
XBUF a 0 0 vkit vkit xk sky130_fd_sc_hd__clkbuf_4
XNETK xk ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 ck8 ck9 ck10 ck11 ck12 ck13 ck14 ck15 clock_net
VCKK ck0 ckk 0
XK0 ckk d0 0 0 vkit vkit qk0 sky130_fd_sc_hd__dfxtp_1
CQK0 qk0 0 5f
XK1 ck1 d1 0 0 vkit vkit qk1 sky130_fd_sc_hd__dfxtp_1
CQK1 qk1 0 5f
XK2 ck2 d2 0 0 vkit vkit qk2 sky130_fd_sc_hd__dfxtp_1
CQK2 qk2 0 5f
XK3 ck3 d3 0 0 vkit vkit qk3 sky130_fd_sc_hd__dfxtp_1
CQK3 qk3 0 5f
XK4 ck4 d4 0 0 vkit vkit qk4 sky130_fd_sc_hd__dfxtp_1
CQK4 qk4 0 5f
XK5 ck5 d5 0 0 vkit vkit qk5 sky130_fd_sc_hd__dfxtp_1
CQK5 qk5 0 5f
XK6 ck6 d6 0 0 vkit vkit qk6 sky130_fd_sc_hd__dfxtp_1
CQK6 qk6 0 5f
XK7 ck7 d7 0 0 vkit vkit qk7 sky130_fd_sc_hd__dfxtp_1
CQK7 qk7 0 5f
XK8 ck8 d8 0 0 vkit vkit qk8 sky130_fd_sc_hd__dfxtp_1
CQK8 qk8 0 5f
XK9 ck9 d9 0 0 vkit vkit qk9 sky130_fd_sc_hd__dfxtp_1
CQK9 qk9 0 5f
XK10 ck10 d10 0 0 vkit vkit qk10 sky130_fd_sc_hd__dfxtp_1
CQK10 qk10 0 5f
XK11 ck11 d11 0 0 vkit vkit qk11 sky130_fd_sc_hd__dfxtp_1
CQK11 qk11 0 5f
XK12 ck12 d12 0 0 vkit vkit qk12 sky130_fd_sc_hd__dfxtp_1
CQK12 qk12 0 5f
XK13 ck13 d13 0 0 vkit vkit qk13 sky130_fd_sc_hd__dfxtp_1
CQK13 qk13 0 5f
XK14 ck14 d14 0 0 vkit vkit qk14 sky130_fd_sc_hd__dfxtp_1
CQK14 qk14 0 5f
XK15 ck15 d15 0 0 vkit vkit qk15 sky130_fd_sc_hd__dfxtp_1
CQK15 qk15 0 5f

.include row_net.sp

.control
* Steps are capped at a hundredth of the period, and reltol is tightened
* instead. At the default cap of one output step (20 ps) the 10 MHz run took
* longer than 9 minutes, while with the caps below and the default reltol the
* kit group read 2 % high at 100 MHz against the 20 ps run.
save i(vrc) i(vkit) v(a) i(vckr) v(ckr) i(vckk) v(ckk)
set wr_singlescale
set wr_vecnames
tran 20p 220n 0 100p
wrdata energy_100mhz.txt i(vrc) i(vkit) v(a) i(vckr) v(ckr) i(vckk) v(ckk)
alterparam per = 100n
reset
tran 20p 2200n 0 1n
wrdata energy_10mhz.txt i(vrc) i(vkit) v(a) i(vckr) v(ckr) i(vckk) v(ckk)
.endc
.end
