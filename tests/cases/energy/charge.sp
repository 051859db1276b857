* Ideal clock loads of 100 fF: one charged to vclk from VRC, one to VDD from VKIT
.param per = 10n
.param vdd = 1.8
.param vclk = 1.18
VRC vrc 0 {vdd}
VKIT vkit 0 {vdd}
VA a 0 pulse(0 {vdd} {0.2*per} 100p 100p {0.5*per-100p} {per})

* 1 kohm switches: up while A is high, down while it is low
BUPR vrc n I = v(a) > 0.9 ? max(vclk - v(n), 0) / 1k : 0
BDNR n 0 I = v(a) > 0.9 ? 0 : v(n) / 1k
VCKR n ckr 0
CR ckr 0 100f
BUPK vkit m I = v(a) > 0.9 ? max(vdd - v(m), 0) / 1k : 0
BDNK m 0 I = v(a) > 0.9 ? 0 : v(m) / 1k
VCKK m ckk 0
CK ckk 0 100f

.control
save i(vrc) i(vkit) v(a) i(vckr) v(ckr) i(vckk) v(ckk)
set wr_singlescale
set wr_vecnames
tran 20p 220n
wrdata energy_100mhz.txt i(vrc) i(vkit) v(a) i(vckr) v(ckr) i(vckk) v(ckk)
alterparam per = 100n
reset
tran 200p 2200n
wrdata energy_10mhz.txt i(vrc) i(vkit) v(a) i(vckr) v(ckr) i(vckk) v(ckk)
.endc
.end
