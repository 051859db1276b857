* sapuf_1 answers under mismatch: 64 instances at 27, -40 and 125 C, the slave preset to 0 and to 1
* Written by benches/puf_deck.tcl.
.option klu
.param vhold = {vdd - 0.3}
VDD vdd 0 {vdd}
VCLK clk 0 dc {vchar} pwl(0 0 4n 0 4.1n {vchar} 8.9n {vchar} 9n 0 14n 0 14.1n {vchar} 18.9n {vchar} 19n 0)
VPRESET preset 0 dc 1 pwl(0 0 0.5n 0 0.6n 1 2.5n 1 2.6n 0 10.5n 0 10.6n 1 12.5n 1 12.6n 0)
VFORCE force 0 pwl(0 0 10.25n 0 10.35n {vdd})
VFORCEN forcen 0 pwl(0 {vdd} 10.25n {vdd} 10.35n 0)
VHOLD hold 0 0
VLEVEL level 0 {vhold}

* The preset switches pull Q and Q_N to the forced levels through 100 ohm.
* The hold switches tie P and PB to vhold through a 0 V source each for
* the operating point, and leave 1 Tohm to it in the transient.
.model presetsw sw vt=0.5 vh=0 ron=100 roff=1e12
.model holdsw sw vt=0.5 vh=0 ron=1 roff=1e12

XI0 clk 0 0 vdd vdd q0 qn0 sapuf_1
CQ0 q0 0 5f
CQN0 qn0 0 5f
SQ0 q0 force preset 0 presetsw
SQN0 qn0 forcen preset 0 presetsw
SP0 xi0.p hp0 hold 0 holdsw
VP0 hp0 level 0
SPB0 xi0.pb hpb0 hold 0 holdsw
VPB0 hpb0 level 0
XI1 clk 0 0 vdd vdd q1 qn1 sapuf_1
CQ1 q1 0 5f
CQN1 qn1 0 5f
SQ1 q1 force preset 0 presetsw
SQN1 qn1 forcen preset 0 presetsw
SP1 xi1.p hp1 hold 0 holdsw
VP1 hp1 level 0
SPB1 xi1.pb hpb1 hold 0 holdsw
VPB1 hpb1 level 0
XI2 clk 0 0 vdd vdd q2 qn2 sapuf_1
CQ2 q2 0 5f
CQN2 qn2 0 5f
SQ2 q2 force preset 0 presetsw
SQN2 qn2 forcen preset 0 presetsw
SP2 xi2.p hp2 hold 0 holdsw
VP2 hp2 level 0
SPB2 xi2.pb hpb2 hold 0 holdsw
VPB2 hpb2 level 0
XI3 clk 0 0 vdd vdd q3 qn3 sapuf_1
CQ3 q3 0 5f
CQN3 qn3 0 5f
SQ3 q3 force preset 0 presetsw
SQN3 qn3 forcen preset 0 presetsw
SP3 xi3.p hp3 hold 0 holdsw
VP3 hp3 level 0
SPB3 xi3.pb hpb3 hold 0 holdsw
VPB3 hpb3 level 0
XI4 clk 0 0 vdd vdd q4 qn4 sapuf_1
CQ4 q4 0 5f
CQN4 qn4 0 5f
SQ4 q4 force preset 0 presetsw
SQN4 qn4 forcen preset 0 presetsw
SP4 xi4.p hp4 hold 0 holdsw
VP4 hp4 level 0
SPB4 xi4.pb hpb4 hold 0 holdsw
VPB4 hpb4 level 0
XI5 clk 0 0 vdd vdd q5 qn5 sapuf_1
CQ5 q5 0 5f
CQN5 qn5 0 5f
SQ5 q5 force preset 0 presetsw
SQN5 qn5 forcen preset 0 presetsw
SP5 xi5.p hp5 hold 0 holdsw
VP5 hp5 level 0
SPB5 xi5.pb hpb5 hold 0 holdsw
VPB5 hpb5 level 0
XI6 clk 0 0 vdd vdd q6 qn6 sapuf_1
CQ6 q6 0 5f
CQN6 qn6 0 5f
SQ6 q6 force preset 0 presetsw
SQN6 qn6 forcen preset 0 presetsw
SP6 xi6.p hp6 hold 0 holdsw
VP6 hp6 level 0
SPB6 xi6.pb hpb6 hold 0 holdsw
VPB6 hpb6 level 0
XI7 clk 0 0 vdd vdd q7 qn7 sapuf_1
CQ7 q7 0 5f
CQN7 qn7 0 5f
SQ7 q7 force preset 0 presetsw
SQN7 qn7 forcen preset 0 presetsw
SP7 xi7.p hp7 hold 0 holdsw
VP7 hp7 level 0
SPB7 xi7.pb hpb7 hold 0 holdsw
VPB7 hpb7 level 0
XI8 clk 0 0 vdd vdd q8 qn8 sapuf_1
CQ8 q8 0 5f
CQN8 qn8 0 5f
SQ8 q8 force preset 0 presetsw
SQN8 qn8 forcen preset 0 presetsw
SP8 xi8.p hp8 hold 0 holdsw
VP8 hp8 level 0
SPB8 xi8.pb hpb8 hold 0 holdsw
VPB8 hpb8 level 0
XI9 clk 0 0 vdd vdd q9 qn9 sapuf_1
CQ9 q9 0 5f
CQN9 qn9 0 5f
SQ9 q9 force preset 0 presetsw
SQN9 qn9 forcen preset 0 presetsw
SP9 xi9.p hp9 hold 0 holdsw
VP9 hp9 level 0
SPB9 xi9.pb hpb9 hold 0 holdsw
VPB9 hpb9 level 0
XI10 clk 0 0 vdd vdd q10 qn10 sapuf_1
CQ10 q10 0 5f
CQN10 qn10 0 5f
SQ10 q10 force preset 0 presetsw
SQN10 qn10 forcen preset 0 presetsw
SP10 xi10.p hp10 hold 0 holdsw
VP10 hp10 level 0
SPB10 xi10.pb hpb10 hold 0 holdsw
VPB10 hpb10 level 0
XI11 clk 0 0 vdd vdd q11 qn11 sapuf_1
CQ11 q11 0 5f
CQN11 qn11 0 5f
SQ11 q11 force preset 0 presetsw
SQN11 qn11 forcen preset 0 presetsw
SP11 xi11.p hp11 hold 0 holdsw
VP11 hp11 level 0
SPB11 xi11.pb hpb11 hold 0 holdsw
VPB11 hpb11 level 0
XI12 clk 0 0 vdd vdd q12 qn12 sapuf_1
CQ12 q12 0 5f
CQN12 qn12 0 5f
SQ12 q12 force preset 0 presetsw
SQN12 qn12 forcen preset 0 presetsw
SP12 xi12.p hp12 hold 0 holdsw
VP12 hp12 level 0
SPB12 xi12.pb hpb12 hold 0 holdsw
VPB12 hpb12 level 0
XI13 clk 0 0 vdd vdd q13 qn13 sapuf_1
CQ13 q13 0 5f
CQN13 qn13 0 5f
SQ13 q13 force preset 0 presetsw
SQN13 qn13 forcen preset 0 presetsw
SP13 xi13.p hp13 hold 0 holdsw
VP13 hp13 level 0
SPB13 xi13.pb hpb13 hold 0 holdsw
VPB13 hpb13 level 0
XI14 clk 0 0 vdd vdd q14 qn14 sapuf_1
CQ14 q14 0 5f
CQN14 qn14 0 5f
SQ14 q14 force preset 0 presetsw
SQN14 qn14 forcen preset 0 presetsw
SP14 xi14.p hp14 hold 0 holdsw
VP14 hp14 level 0
SPB14 xi14.pb hpb14 hold 0 holdsw
VPB14 hpb14 level 0
XI15 clk 0 0 vdd vdd q15 qn15 sapuf_1
CQ15 q15 0 5f
CQN15 qn15 0 5f
SQ15 q15 force preset 0 presetsw
SQN15 qn15 forcen preset 0 presetsw
SP15 xi15.p hp15 hold 0 holdsw
VP15 hp15 level 0
SPB15 xi15.pb hpb15 hold 0 holdsw
VPB15 hpb15 level 0
XI16 clk 0 0 vdd vdd q16 qn16 sapuf_1
CQ16 q16 0 5f
CQN16 qn16 0 5f
SQ16 q16 force preset 0 presetsw
SQN16 qn16 forcen preset 0 presetsw
SP16 xi16.p hp16 hold 0 holdsw
VP16 hp16 level 0
SPB16 xi16.pb hpb16 hold 0 holdsw
VPB16 hpb16 level 0
XI17 clk 0 0 vdd vdd q17 qn17 sapuf_1
CQ17 q17 0 5f
CQN17 qn17 0 5f
SQ17 q17 force preset 0 presetsw
SQN17 qn17 forcen preset 0 presetsw
SP17 xi17.p hp17 hold 0 holdsw
VP17 hp17 level 0
SPB17 xi17.pb hpb17 hold 0 holdsw
VPB17 hpb17 level 0
XI18 clk 0 0 vdd vdd q18 qn18 sapuf_1
CQ18 q18 0 5f
CQN18 qn18 0 5f
SQ18 q18 force preset 0 presetsw
SQN18 qn18 forcen preset 0 presetsw
SP18 xi18.p hp18 hold 0 holdsw
VP18 hp18 level 0
SPB18 xi18.pb hpb18 hold 0 holdsw
VPB18 hpb18 level 0
XI19 clk 0 0 vdd vdd q19 qn19 sapuf_1
CQ19 q19 0 5f
CQN19 qn19 0 5f
SQ19 q19 force preset 0 presetsw
SQN19 qn19 forcen preset 0 presetsw
SP19 xi19.p hp19 hold 0 holdsw
VP19 hp19 level 0
SPB19 xi19.pb hpb19 hold 0 holdsw
VPB19 hpb19 level 0
XI20 clk 0 0 vdd vdd q20 qn20 sapuf_1
CQ20 q20 0 5f
CQN20 qn20 0 5f
SQ20 q20 force preset 0 presetsw
SQN20 qn20 forcen preset 0 presetsw
SP20 xi20.p hp20 hold 0 holdsw
VP20 hp20 level 0
SPB20 xi20.pb hpb20 hold 0 holdsw
VPB20 hpb20 level 0
XI21 clk 0 0 vdd vdd q21 qn21 sapuf_1
CQ21 q21 0 5f
CQN21 qn21 0 5f
SQ21 q21 force preset 0 presetsw
SQN21 qn21 forcen preset 0 presetsw
SP21 xi21.p hp21 hold 0 holdsw
VP21 hp21 level 0
SPB21 xi21.pb hpb21 hold 0 holdsw
VPB21 hpb21 level 0
XI22 clk 0 0 vdd vdd q22 qn22 sapuf_1
CQ22 q22 0 5f
CQN22 qn22 0 5f
SQ22 q22 force preset 0 presetsw
SQN22 qn22 forcen preset 0 presetsw
SP22 xi22.p hp22 hold 0 holdsw
VP22 hp22 level 0
SPB22 xi22.pb hpb22 hold 0 holdsw
VPB22 hpb22 level 0
XI23 clk 0 0 vdd vdd q23 qn23 sapuf_1
CQ23 q23 0 5f
CQN23 qn23 0 5f
SQ23 q23 force preset 0 presetsw
SQN23 qn23 forcen preset 0 presetsw
SP23 xi23.p hp23 hold 0 holdsw
VP23 hp23 level 0
SPB23 xi23.pb hpb23 hold 0 holdsw
VPB23 hpb23 level 0
XI24 clk 0 0 vdd vdd q24 qn24 sapuf_1
CQ24 q24 0 5f
CQN24 qn24 0 5f
SQ24 q24 force preset 0 presetsw
SQN24 qn24 forcen preset 0 presetsw
SP24 xi24.p hp24 hold 0 holdsw
VP24 hp24 level 0
SPB24 xi24.pb hpb24 hold 0 holdsw
VPB24 hpb24 level 0
XI25 clk 0 0 vdd vdd q25 qn25 sapuf_1
CQ25 q25 0 5f
CQN25 qn25 0 5f
SQ25 q25 force preset 0 presetsw
SQN25 qn25 forcen preset 0 presetsw
SP25 xi25.p hp25 hold 0 holdsw
VP25 hp25 level 0
SPB25 xi25.pb hpb25 hold 0 holdsw
VPB25 hpb25 level 0
XI26 clk 0 0 vdd vdd q26 qn26 sapuf_1
CQ26 q26 0 5f
CQN26 qn26 0 5f
SQ26 q26 force preset 0 presetsw
SQN26 qn26 forcen preset 0 presetsw
SP26 xi26.p hp26 hold 0 holdsw
VP26 hp26 level 0
SPB26 xi26.pb hpb26 hold 0 holdsw
VPB26 hpb26 level 0
XI27 clk 0 0 vdd vdd q27 qn27 sapuf_1
CQ27 q27 0 5f
CQN27 qn27 0 5f
SQ27 q27 force preset 0 presetsw
SQN27 qn27 forcen preset 0 presetsw
SP27 xi27.p hp27 hold 0 holdsw
VP27 hp27 level 0
SPB27 xi27.pb hpb27 hold 0 holdsw
VPB27 hpb27 level 0
XI28 clk 0 0 vdd vdd q28 qn28 sapuf_1
CQ28 q28 0 5f
CQN28 qn28 0 5f
SQ28 q28 force preset 0 presetsw
SQN28 qn28 forcen preset 0 presetsw
SP28 xi28.p hp28 hold 0 holdsw
VP28 hp28 level 0
SPB28 xi28.pb hpb28 hold 0 holdsw
VPB28 hpb28 level 0
XI29 clk 0 0 vdd vdd q29 qn29 sapuf_1
CQ29 q29 0 5f
CQN29 qn29 0 5f
SQ29 q29 force preset 0 presetsw
SQN29 qn29 forcen preset 0 presetsw
SP29 xi29.p hp29 hold 0 holdsw
VP29 hp29 level 0
SPB29 xi29.pb hpb29 hold 0 holdsw
VPB29 hpb29 level 0
XI30 clk 0 0 vdd vdd q30 qn30 sapuf_1
CQ30 q30 0 5f
CQN30 qn30 0 5f
SQ30 q30 force preset 0 presetsw
SQN30 qn30 forcen preset 0 presetsw
SP30 xi30.p hp30 hold 0 holdsw
VP30 hp30 level 0
SPB30 xi30.pb hpb30 hold 0 holdsw
VPB30 hpb30 level 0
XI31 clk 0 0 vdd vdd q31 qn31 sapuf_1
CQ31 q31 0 5f
CQN31 qn31 0 5f
SQ31 q31 force preset 0 presetsw
SQN31 qn31 forcen preset 0 presetsw
SP31 xi31.p hp31 hold 0 holdsw
VP31 hp31 level 0
SPB31 xi31.pb hpb31 hold 0 holdsw
VPB31 hpb31 level 0
XI32 clk 0 0 vdd vdd q32 qn32 sapuf_1
CQ32 q32 0 5f
CQN32 qn32 0 5f
SQ32 q32 force preset 0 presetsw
SQN32 qn32 forcen preset 0 presetsw
SP32 xi32.p hp32 hold 0 holdsw
VP32 hp32 level 0
SPB32 xi32.pb hpb32 hold 0 holdsw
VPB32 hpb32 level 0
XI33 clk 0 0 vdd vdd q33 qn33 sapuf_1
CQ33 q33 0 5f
CQN33 qn33 0 5f
SQ33 q33 force preset 0 presetsw
SQN33 qn33 forcen preset 0 presetsw
SP33 xi33.p hp33 hold 0 holdsw
VP33 hp33 level 0
SPB33 xi33.pb hpb33 hold 0 holdsw
VPB33 hpb33 level 0
XI34 clk 0 0 vdd vdd q34 qn34 sapuf_1
CQ34 q34 0 5f
CQN34 qn34 0 5f
SQ34 q34 force preset 0 presetsw
SQN34 qn34 forcen preset 0 presetsw
SP34 xi34.p hp34 hold 0 holdsw
VP34 hp34 level 0
SPB34 xi34.pb hpb34 hold 0 holdsw
VPB34 hpb34 level 0
XI35 clk 0 0 vdd vdd q35 qn35 sapuf_1
CQ35 q35 0 5f
CQN35 qn35 0 5f
SQ35 q35 force preset 0 presetsw
SQN35 qn35 forcen preset 0 presetsw
SP35 xi35.p hp35 hold 0 holdsw
VP35 hp35 level 0
SPB35 xi35.pb hpb35 hold 0 holdsw
VPB35 hpb35 level 0
XI36 clk 0 0 vdd vdd q36 qn36 sapuf_1
CQ36 q36 0 5f
CQN36 qn36 0 5f
SQ36 q36 force preset 0 presetsw
SQN36 qn36 forcen preset 0 presetsw
SP36 xi36.p hp36 hold 0 holdsw
VP36 hp36 level 0
SPB36 xi36.pb hpb36 hold 0 holdsw
VPB36 hpb36 level 0
XI37 clk 0 0 vdd vdd q37 qn37 sapuf_1
CQ37 q37 0 5f
CQN37 qn37 0 5f
SQ37 q37 force preset 0 presetsw
SQN37 qn37 forcen preset 0 presetsw
SP37 xi37.p hp37 hold 0 holdsw
VP37 hp37 level 0
SPB37 xi37.pb hpb37 hold 0 holdsw
VPB37 hpb37 level 0
XI38 clk 0 0 vdd vdd q38 qn38 sapuf_1
CQ38 q38 0 5f
CQN38 qn38 0 5f
SQ38 q38 force preset 0 presetsw
SQN38 qn38 forcen preset 0 presetsw
SP38 xi38.p hp38 hold 0 holdsw
VP38 hp38 level 0
SPB38 xi38.pb hpb38 hold 0 holdsw
VPB38 hpb38 level 0
XI39 clk 0 0 vdd vdd q39 qn39 sapuf_1
CQ39 q39 0 5f
CQN39 qn39 0 5f
SQ39 q39 force preset 0 presetsw
SQN39 qn39 forcen preset 0 presetsw
SP39 xi39.p hp39 hold 0 holdsw
VP39 hp39 level 0
SPB39 xi39.pb hpb39 hold 0 holdsw
VPB39 hpb39 level 0
XI40 clk 0 0 vdd vdd q40 qn40 sapuf_1
CQ40 q40 0 5f
CQN40 qn40 0 5f
SQ40 q40 force preset 0 presetsw
SQN40 qn40 forcen preset 0 presetsw
SP40 xi40.p hp40 hold 0 holdsw
VP40 hp40 level 0
SPB40 xi40.pb hpb40 hold 0 holdsw
VPB40 hpb40 level 0
XI41 clk 0 0 vdd vdd q41 qn41 sapuf_1
CQ41 q41 0 5f
CQN41 qn41 0 5f
SQ41 q41 force preset 0 presetsw
SQN41 qn41 forcen preset 0 presetsw
SP41 xi41.p hp41 hold 0 holdsw
VP41 hp41 level 0
SPB41 xi41.pb hpb41 hold 0 holdsw
VPB41 hpb41 level 0
XI42 clk 0 0 vdd vdd q42 qn42 sapuf_1
CQ42 q42 0 5f
CQN42 qn42 0 5f
SQ42 q42 force preset 0 presetsw
SQN42 qn42 forcen preset 0 presetsw
SP42 xi42.p hp42 hold 0 holdsw
VP42 hp42 level 0
SPB42 xi42.pb hpb42 hold 0 holdsw
VPB42 hpb42 level 0
XI43 clk 0 0 vdd vdd q43 qn43 sapuf_1
CQ43 q43 0 5f
CQN43 qn43 0 5f
SQ43 q43 force preset 0 presetsw
SQN43 qn43 forcen preset 0 presetsw
SP43 xi43.p hp43 hold 0 holdsw
VP43 hp43 level 0
SPB43 xi43.pb hpb43 hold 0 holdsw
VPB43 hpb43 level 0
XI44 clk 0 0 vdd vdd q44 qn44 sapuf_1
CQ44 q44 0 5f
CQN44 qn44 0 5f
SQ44 q44 force preset 0 presetsw
SQN44 qn44 forcen preset 0 presetsw
SP44 xi44.p hp44 hold 0 holdsw
VP44 hp44 level 0
SPB44 xi44.pb hpb44 hold 0 holdsw
VPB44 hpb44 level 0
XI45 clk 0 0 vdd vdd q45 qn45 sapuf_1
CQ45 q45 0 5f
CQN45 qn45 0 5f
SQ45 q45 force preset 0 presetsw
SQN45 qn45 forcen preset 0 presetsw
SP45 xi45.p hp45 hold 0 holdsw
VP45 hp45 level 0
SPB45 xi45.pb hpb45 hold 0 holdsw
VPB45 hpb45 level 0
XI46 clk 0 0 vdd vdd q46 qn46 sapuf_1
CQ46 q46 0 5f
CQN46 qn46 0 5f
SQ46 q46 force preset 0 presetsw
SQN46 qn46 forcen preset 0 presetsw
SP46 xi46.p hp46 hold 0 holdsw
VP46 hp46 level 0
SPB46 xi46.pb hpb46 hold 0 holdsw
VPB46 hpb46 level 0
XI47 clk 0 0 vdd vdd q47 qn47 sapuf_1
CQ47 q47 0 5f
CQN47 qn47 0 5f
SQ47 q47 force preset 0 presetsw
SQN47 qn47 forcen preset 0 presetsw
SP47 xi47.p hp47 hold 0 holdsw
VP47 hp47 level 0
SPB47 xi47.pb hpb47 hold 0 holdsw
VPB47 hpb47 level 0
XI48 clk 0 0 vdd vdd q48 qn48 sapuf_1
CQ48 q48 0 5f
CQN48 qn48 0 5f
SQ48 q48 force preset 0 presetsw
SQN48 qn48 forcen preset 0 presetsw
SP48 xi48.p hp48 hold 0 holdsw
VP48 hp48 level 0
SPB48 xi48.pb hpb48 hold 0 holdsw
VPB48 hpb48 level 0
XI49 clk 0 0 vdd vdd q49 qn49 sapuf_1
CQ49 q49 0 5f
CQN49 qn49 0 5f
SQ49 q49 force preset 0 presetsw
SQN49 qn49 forcen preset 0 presetsw
SP49 xi49.p hp49 hold 0 holdsw
VP49 hp49 level 0
SPB49 xi49.pb hpb49 hold 0 holdsw
VPB49 hpb49 level 0
XI50 clk 0 0 vdd vdd q50 qn50 sapuf_1
CQ50 q50 0 5f
CQN50 qn50 0 5f
SQ50 q50 force preset 0 presetsw
SQN50 qn50 forcen preset 0 presetsw
SP50 xi50.p hp50 hold 0 holdsw
VP50 hp50 level 0
SPB50 xi50.pb hpb50 hold 0 holdsw
VPB50 hpb50 level 0
XI51 clk 0 0 vdd vdd q51 qn51 sapuf_1
CQ51 q51 0 5f
CQN51 qn51 0 5f
SQ51 q51 force preset 0 presetsw
SQN51 qn51 forcen preset 0 presetsw
SP51 xi51.p hp51 hold 0 holdsw
VP51 hp51 level 0
SPB51 xi51.pb hpb51 hold 0 holdsw
VPB51 hpb51 level 0
XI52 clk 0 0 vdd vdd q52 qn52 sapuf_1
CQ52 q52 0 5f
CQN52 qn52 0 5f
SQ52 q52 force preset 0 presetsw
SQN52 qn52 forcen preset 0 presetsw
SP52 xi52.p hp52 hold 0 holdsw
VP52 hp52 level 0
SPB52 xi52.pb hpb52 hold 0 holdsw
VPB52 hpb52 level 0
XI53 clk 0 0 vdd vdd q53 qn53 sapuf_1
CQ53 q53 0 5f
CQN53 qn53 0 5f
SQ53 q53 force preset 0 presetsw
SQN53 qn53 forcen preset 0 presetsw
SP53 xi53.p hp53 hold 0 holdsw
VP53 hp53 level 0
SPB53 xi53.pb hpb53 hold 0 holdsw
VPB53 hpb53 level 0
XI54 clk 0 0 vdd vdd q54 qn54 sapuf_1
CQ54 q54 0 5f
CQN54 qn54 0 5f
SQ54 q54 force preset 0 presetsw
SQN54 qn54 forcen preset 0 presetsw
SP54 xi54.p hp54 hold 0 holdsw
VP54 hp54 level 0
SPB54 xi54.pb hpb54 hold 0 holdsw
VPB54 hpb54 level 0
XI55 clk 0 0 vdd vdd q55 qn55 sapuf_1
CQ55 q55 0 5f
CQN55 qn55 0 5f
SQ55 q55 force preset 0 presetsw
SQN55 qn55 forcen preset 0 presetsw
SP55 xi55.p hp55 hold 0 holdsw
VP55 hp55 level 0
SPB55 xi55.pb hpb55 hold 0 holdsw
VPB55 hpb55 level 0
XI56 clk 0 0 vdd vdd q56 qn56 sapuf_1
CQ56 q56 0 5f
CQN56 qn56 0 5f
SQ56 q56 force preset 0 presetsw
SQN56 qn56 forcen preset 0 presetsw
SP56 xi56.p hp56 hold 0 holdsw
VP56 hp56 level 0
SPB56 xi56.pb hpb56 hold 0 holdsw
VPB56 hpb56 level 0
XI57 clk 0 0 vdd vdd q57 qn57 sapuf_1
CQ57 q57 0 5f
CQN57 qn57 0 5f
SQ57 q57 force preset 0 presetsw
SQN57 qn57 forcen preset 0 presetsw
SP57 xi57.p hp57 hold 0 holdsw
VP57 hp57 level 0
SPB57 xi57.pb hpb57 hold 0 holdsw
VPB57 hpb57 level 0
XI58 clk 0 0 vdd vdd q58 qn58 sapuf_1
CQ58 q58 0 5f
CQN58 qn58 0 5f
SQ58 q58 force preset 0 presetsw
SQN58 qn58 forcen preset 0 presetsw
SP58 xi58.p hp58 hold 0 holdsw
VP58 hp58 level 0
SPB58 xi58.pb hpb58 hold 0 holdsw
VPB58 hpb58 level 0
XI59 clk 0 0 vdd vdd q59 qn59 sapuf_1
CQ59 q59 0 5f
CQN59 qn59 0 5f
SQ59 q59 force preset 0 presetsw
SQN59 qn59 forcen preset 0 presetsw
SP59 xi59.p hp59 hold 0 holdsw
VP59 hp59 level 0
SPB59 xi59.pb hpb59 hold 0 holdsw
VPB59 hpb59 level 0
XI60 clk 0 0 vdd vdd q60 qn60 sapuf_1
CQ60 q60 0 5f
CQN60 qn60 0 5f
SQ60 q60 force preset 0 presetsw
SQN60 qn60 forcen preset 0 presetsw
SP60 xi60.p hp60 hold 0 holdsw
VP60 hp60 level 0
SPB60 xi60.pb hpb60 hold 0 holdsw
VPB60 hpb60 level 0
XI61 clk 0 0 vdd vdd q61 qn61 sapuf_1
CQ61 q61 0 5f
CQN61 qn61 0 5f
SQ61 q61 force preset 0 presetsw
SQN61 qn61 forcen preset 0 presetsw
SP61 xi61.p hp61 hold 0 holdsw
VP61 hp61 level 0
SPB61 xi61.pb hpb61 hold 0 holdsw
VPB61 hpb61 level 0
XI62 clk 0 0 vdd vdd q62 qn62 sapuf_1
CQ62 q62 0 5f
CQN62 qn62 0 5f
SQ62 q62 force preset 0 presetsw
SQN62 qn62 forcen preset 0 presetsw
SP62 xi62.p hp62 hold 0 holdsw
VP62 hp62 level 0
SPB62 xi62.pb hpb62 hold 0 holdsw
VPB62 hpb62 level 0
XI63 clk 0 0 vdd vdd q63 qn63 sapuf_1
CQ63 q63 0 5f
CQN63 qn63 0 5f
SQ63 q63 force preset 0 presetsw
SQN63 qn63 forcen preset 0 presetsw
SP63 xi63.p hp63 hold 0 holdsw
VP63 hp63 level 0
SPB63 xi63.pb hpb63 hold 0 holdsw
VPB63 hpb63 level 0

VREF vdd refd 0
VREFG refg 0 0.25
XREF refd refg 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15

.control
save v(clk) v(force) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(q16) v(q17) v(q18) v(q19) v(q20) v(q21) v(q22) v(q23) v(q24) v(q25) v(q26) v(q27) v(q28) v(q29) v(q30) v(q31) v(q32) v(q33) v(q34) v(q35) v(q36) v(q37) v(q38) v(q39) v(q40) v(q41) v(q42) v(q43) v(q44) v(q45) v(q46) v(q47) v(q48) v(q49) v(q50) v(q51) v(q52) v(q53) v(q54) v(q55) v(q56) v(q57) v(q58) v(q59) v(q60) v(q61) v(q62) v(q63) v(qn0) v(qn1) v(qn2) v(qn3) v(qn4) v(qn5) v(qn6) v(qn7) v(qn8) v(qn9) v(qn10) v(qn11) v(qn12) v(qn13) v(qn14) v(qn15) v(qn16) v(qn17) v(qn18) v(qn19) v(qn20) v(qn21) v(qn22) v(qn23) v(qn24) v(qn25) v(qn26) v(qn27) v(qn28) v(qn29) v(qn30) v(qn31) v(qn32) v(qn33) v(qn34) v(qn35) v(qn36) v(qn37) v(qn38) v(qn39) v(qn40) v(qn41) v(qn42) v(qn43) v(qn44) v(qn45) v(qn46) v(qn47) v(qn48) v(qn49) v(qn50) v(qn51) v(qn52) v(qn53) v(qn54) v(qn55) v(qn56) v(qn57) v(qn58) v(qn59) v(qn60) v(qn61) v(qn62) v(qn63) v(xi0.p) v(xi0.pb) v(xi1.p) v(xi1.pb) v(xi2.p) v(xi2.pb) v(xi3.p) v(xi3.pb) v(xi4.p) v(xi4.pb) v(xi5.p) v(xi5.pb) v(xi6.p) v(xi6.pb) v(xi7.p) v(xi7.pb) v(xi8.p) v(xi8.pb) v(xi9.p) v(xi9.pb) v(xi10.p) v(xi10.pb) v(xi11.p) v(xi11.pb) v(xi12.p) v(xi12.pb) v(xi13.p) v(xi13.pb) v(xi14.p) v(xi14.pb) v(xi15.p) v(xi15.pb) v(xi16.p) v(xi16.pb) v(xi17.p) v(xi17.pb) v(xi18.p) v(xi18.pb) v(xi19.p) v(xi19.pb) v(xi20.p) v(xi20.pb) v(xi21.p) v(xi21.pb) v(xi22.p) v(xi22.pb) v(xi23.p) v(xi23.pb) v(xi24.p) v(xi24.pb) v(xi25.p) v(xi25.pb) v(xi26.p) v(xi26.pb) v(xi27.p) v(xi27.pb) v(xi28.p) v(xi28.pb) v(xi29.p) v(xi29.pb) v(xi30.p) v(xi30.pb) v(xi31.p) v(xi31.pb) v(xi32.p) v(xi32.pb) v(xi33.p) v(xi33.pb) v(xi34.p) v(xi34.pb) v(xi35.p) v(xi35.pb) v(xi36.p) v(xi36.pb) v(xi37.p) v(xi37.pb) v(xi38.p) v(xi38.pb) v(xi39.p) v(xi39.pb) v(xi40.p) v(xi40.pb) v(xi41.p) v(xi41.pb) v(xi42.p) v(xi42.pb) v(xi43.p) v(xi43.pb) v(xi44.p) v(xi44.pb) v(xi45.p) v(xi45.pb) v(xi46.p) v(xi46.pb) v(xi47.p) v(xi47.pb) v(xi48.p) v(xi48.pb) v(xi49.p) v(xi49.pb) v(xi50.p) v(xi50.pb) v(xi51.p) v(xi51.pb) v(xi52.p) v(xi52.pb) v(xi53.p) v(xi53.pb) v(xi54.p) v(xi54.pb) v(xi55.p) v(xi55.pb) v(xi56.p) v(xi56.pb) v(xi57.p) v(xi57.pb) v(xi58.p) v(xi58.pb) v(xi59.p) v(xi59.pb) v(xi60.p) v(xi60.pb) v(xi61.p) v(xi61.pb) v(xi62.p) v(xi62.pb) v(xi63.p) v(xi63.pb) i(vref) v(xi0.p) v(xi0.pb) i(vp0) i(vpb0) v(xi1.p) v(xi1.pb) i(vp1) i(vpb1) v(xi2.p) v(xi2.pb) i(vp2) i(vpb2) v(xi3.p) v(xi3.pb) i(vp3) i(vpb3) v(xi4.p) v(xi4.pb) i(vp4) i(vpb4) v(xi5.p) v(xi5.pb) i(vp5) i(vpb5) v(xi6.p) v(xi6.pb) i(vp6) i(vpb6) v(xi7.p) v(xi7.pb) i(vp7) i(vpb7) v(xi8.p) v(xi8.pb) i(vp8) i(vpb8) v(xi9.p) v(xi9.pb) i(vp9) i(vpb9) v(xi10.p) v(xi10.pb) i(vp10) i(vpb10) v(xi11.p) v(xi11.pb) i(vp11) i(vpb11) v(xi12.p) v(xi12.pb) i(vp12) i(vpb12) v(xi13.p) v(xi13.pb) i(vp13) i(vpb13) v(xi14.p) v(xi14.pb) i(vp14) i(vpb14) v(xi15.p) v(xi15.pb) i(vp15) i(vpb15) v(xi16.p) v(xi16.pb) i(vp16) i(vpb16) v(xi17.p) v(xi17.pb) i(vp17) i(vpb17) v(xi18.p) v(xi18.pb) i(vp18) i(vpb18) v(xi19.p) v(xi19.pb) i(vp19) i(vpb19) v(xi20.p) v(xi20.pb) i(vp20) i(vpb20) v(xi21.p) v(xi21.pb) i(vp21) i(vpb21) v(xi22.p) v(xi22.pb) i(vp22) i(vpb22) v(xi23.p) v(xi23.pb) i(vp23) i(vpb23) v(xi24.p) v(xi24.pb) i(vp24) i(vpb24) v(xi25.p) v(xi25.pb) i(vp25) i(vpb25) v(xi26.p) v(xi26.pb) i(vp26) i(vpb26) v(xi27.p) v(xi27.pb) i(vp27) i(vpb27) v(xi28.p) v(xi28.pb) i(vp28) i(vpb28) v(xi29.p) v(xi29.pb) i(vp29) i(vpb29) v(xi30.p) v(xi30.pb) i(vp30) i(vpb30) v(xi31.p) v(xi31.pb) i(vp31) i(vpb31) v(xi32.p) v(xi32.pb) i(vp32) i(vpb32) v(xi33.p) v(xi33.pb) i(vp33) i(vpb33) v(xi34.p) v(xi34.pb) i(vp34) i(vpb34) v(xi35.p) v(xi35.pb) i(vp35) i(vpb35) v(xi36.p) v(xi36.pb) i(vp36) i(vpb36) v(xi37.p) v(xi37.pb) i(vp37) i(vpb37) v(xi38.p) v(xi38.pb) i(vp38) i(vpb38) v(xi39.p) v(xi39.pb) i(vp39) i(vpb39) v(xi40.p) v(xi40.pb) i(vp40) i(vpb40) v(xi41.p) v(xi41.pb) i(vp41) i(vpb41) v(xi42.p) v(xi42.pb) i(vp42) i(vpb42) v(xi43.p) v(xi43.pb) i(vp43) i(vpb43) v(xi44.p) v(xi44.pb) i(vp44) i(vpb44) v(xi45.p) v(xi45.pb) i(vp45) i(vpb45) v(xi46.p) v(xi46.pb) i(vp46) i(vpb46) v(xi47.p) v(xi47.pb) i(vp47) i(vpb47) v(xi48.p) v(xi48.pb) i(vp48) i(vpb48) v(xi49.p) v(xi49.pb) i(vp49) i(vpb49) v(xi50.p) v(xi50.pb) i(vp50) i(vpb50) v(xi51.p) v(xi51.pb) i(vp51) i(vpb51) v(xi52.p) v(xi52.pb) i(vp52) i(vpb52) v(xi53.p) v(xi53.pb) i(vp53) i(vpb53) v(xi54.p) v(xi54.pb) i(vp54) i(vpb54) v(xi55.p) v(xi55.pb) i(vp55) i(vpb55) v(xi56.p) v(xi56.pb) i(vp56) i(vpb56) v(xi57.p) v(xi57.pb) i(vp57) i(vpb57) v(xi58.p) v(xi58.pb) i(vp58) i(vpb58) v(xi59.p) v(xi59.pb) i(vp59) i(vpb59) v(xi60.p) v(xi60.pb) i(vp60) i(vpb60) v(xi61.p) v(xi61.pb) i(vp61) i(vpb61) v(xi62.p) v(xi62.pb) i(vp62) i(vpb62) v(xi63.p) v(xi63.pb) i(vp63) i(vpb63)
set wr_singlescale
set wr_vecnames
echo "instances 64" > puf.txt
echo "marked 0" >> puf.txt

option temp = 27
alter vhold dc = 1
op
let latch_ua = 0
foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
let p = v(xi{$i}.p)
let pb = v(xi{$i}.pb)
let tie_na = (i(vp{$i}) - i(vpb{$i})) * 1e9 / 2
let sink_ua = -(i(vp{$i}) + i(vpb{$i})) * 1e6
let latch_ua = latch_ua + sink_ua / 64
echo "op 27 $i $&p $&pb $&tie_na $&sink_ua" >> puf.txt
end
echo "latch_27_ua = $&latch_ua"
let reference_na = i(vref) * 1e9
echo "reference 27 $&reference_na" >> puf.txt
echo "reference_27_na = $&reference_na"
alter vhold dc = 0
tran 50p 19.5n
wrdata puf_27.txt v(clk) v(force) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(q16) v(q17) v(q18) v(q19) v(q20) v(q21) v(q22) v(q23) v(q24) v(q25) v(q26) v(q27) v(q28) v(q29) v(q30) v(q31) v(q32) v(q33) v(q34) v(q35) v(q36) v(q37) v(q38) v(q39) v(q40) v(q41) v(q42) v(q43) v(q44) v(q45) v(q46) v(q47) v(q48) v(q49) v(q50) v(q51) v(q52) v(q53) v(q54) v(q55) v(q56) v(q57) v(q58) v(q59) v(q60) v(q61) v(q62) v(q63) v(qn0) v(qn1) v(qn2) v(qn3) v(qn4) v(qn5) v(qn6) v(qn7) v(qn8) v(qn9) v(qn10) v(qn11) v(qn12) v(qn13) v(qn14) v(qn15) v(qn16) v(qn17) v(qn18) v(qn19) v(qn20) v(qn21) v(qn22) v(qn23) v(qn24) v(qn25) v(qn26) v(qn27) v(qn28) v(qn29) v(qn30) v(qn31) v(qn32) v(qn33) v(qn34) v(qn35) v(qn36) v(qn37) v(qn38) v(qn39) v(qn40) v(qn41) v(qn42) v(qn43) v(qn44) v(qn45) v(qn46) v(qn47) v(qn48) v(qn49) v(qn50) v(qn51) v(qn52) v(qn53) v(qn54) v(qn55) v(qn56) v(qn57) v(qn58) v(qn59) v(qn60) v(qn61) v(qn62) v(qn63) v(xi0.p) v(xi0.pb) v(xi1.p) v(xi1.pb) v(xi2.p) v(xi2.pb) v(xi3.p) v(xi3.pb) v(xi4.p) v(xi4.pb) v(xi5.p) v(xi5.pb) v(xi6.p) v(xi6.pb) v(xi7.p) v(xi7.pb) v(xi8.p) v(xi8.pb) v(xi9.p) v(xi9.pb) v(xi10.p) v(xi10.pb) v(xi11.p) v(xi11.pb) v(xi12.p) v(xi12.pb) v(xi13.p) v(xi13.pb) v(xi14.p) v(xi14.pb) v(xi15.p) v(xi15.pb) v(xi16.p) v(xi16.pb) v(xi17.p) v(xi17.pb) v(xi18.p) v(xi18.pb) v(xi19.p) v(xi19.pb) v(xi20.p) v(xi20.pb) v(xi21.p) v(xi21.pb) v(xi22.p) v(xi22.pb) v(xi23.p) v(xi23.pb) v(xi24.p) v(xi24.pb) v(xi25.p) v(xi25.pb) v(xi26.p) v(xi26.pb) v(xi27.p) v(xi27.pb) v(xi28.p) v(xi28.pb) v(xi29.p) v(xi29.pb) v(xi30.p) v(xi30.pb) v(xi31.p) v(xi31.pb) v(xi32.p) v(xi32.pb) v(xi33.p) v(xi33.pb) v(xi34.p) v(xi34.pb) v(xi35.p) v(xi35.pb) v(xi36.p) v(xi36.pb) v(xi37.p) v(xi37.pb) v(xi38.p) v(xi38.pb) v(xi39.p) v(xi39.pb) v(xi40.p) v(xi40.pb) v(xi41.p) v(xi41.pb) v(xi42.p) v(xi42.pb) v(xi43.p) v(xi43.pb) v(xi44.p) v(xi44.pb) v(xi45.p) v(xi45.pb) v(xi46.p) v(xi46.pb) v(xi47.p) v(xi47.pb) v(xi48.p) v(xi48.pb) v(xi49.p) v(xi49.pb) v(xi50.p) v(xi50.pb) v(xi51.p) v(xi51.pb) v(xi52.p) v(xi52.pb) v(xi53.p) v(xi53.pb) v(xi54.p) v(xi54.pb) v(xi55.p) v(xi55.pb) v(xi56.p) v(xi56.pb) v(xi57.p) v(xi57.pb) v(xi58.p) v(xi58.pb) v(xi59.p) v(xi59.pb) v(xi60.p) v(xi60.pb) v(xi61.p) v(xi61.pb) v(xi62.p) v(xi62.pb) v(xi63.p) v(xi63.pb)

option temp = -40
alter vhold dc = 1
op
let latch_ua = 0
foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
let p = v(xi{$i}.p)
let pb = v(xi{$i}.pb)
let tie_na = (i(vp{$i}) - i(vpb{$i})) * 1e9 / 2
let sink_ua = -(i(vp{$i}) + i(vpb{$i})) * 1e6
let latch_ua = latch_ua + sink_ua / 64
echo "op -40 $i $&p $&pb $&tie_na $&sink_ua" >> puf.txt
end
echo "latch_m40_ua = $&latch_ua"
let reference_na = i(vref) * 1e9
echo "reference -40 $&reference_na" >> puf.txt
echo "reference_m40_na = $&reference_na"
alter vhold dc = 0
tran 50p 19.5n
wrdata puf_m40.txt v(clk) v(force) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(q16) v(q17) v(q18) v(q19) v(q20) v(q21) v(q22) v(q23) v(q24) v(q25) v(q26) v(q27) v(q28) v(q29) v(q30) v(q31) v(q32) v(q33) v(q34) v(q35) v(q36) v(q37) v(q38) v(q39) v(q40) v(q41) v(q42) v(q43) v(q44) v(q45) v(q46) v(q47) v(q48) v(q49) v(q50) v(q51) v(q52) v(q53) v(q54) v(q55) v(q56) v(q57) v(q58) v(q59) v(q60) v(q61) v(q62) v(q63) v(qn0) v(qn1) v(qn2) v(qn3) v(qn4) v(qn5) v(qn6) v(qn7) v(qn8) v(qn9) v(qn10) v(qn11) v(qn12) v(qn13) v(qn14) v(qn15) v(qn16) v(qn17) v(qn18) v(qn19) v(qn20) v(qn21) v(qn22) v(qn23) v(qn24) v(qn25) v(qn26) v(qn27) v(qn28) v(qn29) v(qn30) v(qn31) v(qn32) v(qn33) v(qn34) v(qn35) v(qn36) v(qn37) v(qn38) v(qn39) v(qn40) v(qn41) v(qn42) v(qn43) v(qn44) v(qn45) v(qn46) v(qn47) v(qn48) v(qn49) v(qn50) v(qn51) v(qn52) v(qn53) v(qn54) v(qn55) v(qn56) v(qn57) v(qn58) v(qn59) v(qn60) v(qn61) v(qn62) v(qn63) v(xi0.p) v(xi0.pb) v(xi1.p) v(xi1.pb) v(xi2.p) v(xi2.pb) v(xi3.p) v(xi3.pb) v(xi4.p) v(xi4.pb) v(xi5.p) v(xi5.pb) v(xi6.p) v(xi6.pb) v(xi7.p) v(xi7.pb) v(xi8.p) v(xi8.pb) v(xi9.p) v(xi9.pb) v(xi10.p) v(xi10.pb) v(xi11.p) v(xi11.pb) v(xi12.p) v(xi12.pb) v(xi13.p) v(xi13.pb) v(xi14.p) v(xi14.pb) v(xi15.p) v(xi15.pb) v(xi16.p) v(xi16.pb) v(xi17.p) v(xi17.pb) v(xi18.p) v(xi18.pb) v(xi19.p) v(xi19.pb) v(xi20.p) v(xi20.pb) v(xi21.p) v(xi21.pb) v(xi22.p) v(xi22.pb) v(xi23.p) v(xi23.pb) v(xi24.p) v(xi24.pb) v(xi25.p) v(xi25.pb) v(xi26.p) v(xi26.pb) v(xi27.p) v(xi27.pb) v(xi28.p) v(xi28.pb) v(xi29.p) v(xi29.pb) v(xi30.p) v(xi30.pb) v(xi31.p) v(xi31.pb) v(xi32.p) v(xi32.pb) v(xi33.p) v(xi33.pb) v(xi34.p) v(xi34.pb) v(xi35.p) v(xi35.pb) v(xi36.p) v(xi36.pb) v(xi37.p) v(xi37.pb) v(xi38.p) v(xi38.pb) v(xi39.p) v(xi39.pb) v(xi40.p) v(xi40.pb) v(xi41.p) v(xi41.pb) v(xi42.p) v(xi42.pb) v(xi43.p) v(xi43.pb) v(xi44.p) v(xi44.pb) v(xi45.p) v(xi45.pb) v(xi46.p) v(xi46.pb) v(xi47.p) v(xi47.pb) v(xi48.p) v(xi48.pb) v(xi49.p) v(xi49.pb) v(xi50.p) v(xi50.pb) v(xi51.p) v(xi51.pb) v(xi52.p) v(xi52.pb) v(xi53.p) v(xi53.pb) v(xi54.p) v(xi54.pb) v(xi55.p) v(xi55.pb) v(xi56.p) v(xi56.pb) v(xi57.p) v(xi57.pb) v(xi58.p) v(xi58.pb) v(xi59.p) v(xi59.pb) v(xi60.p) v(xi60.pb) v(xi61.p) v(xi61.pb) v(xi62.p) v(xi62.pb) v(xi63.p) v(xi63.pb)

option temp = 125
alter vhold dc = 1
op
let latch_ua = 0
foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
let p = v(xi{$i}.p)
let pb = v(xi{$i}.pb)
let tie_na = (i(vp{$i}) - i(vpb{$i})) * 1e9 / 2
let sink_ua = -(i(vp{$i}) + i(vpb{$i})) * 1e6
let latch_ua = latch_ua + sink_ua / 64
echo "op 125 $i $&p $&pb $&tie_na $&sink_ua" >> puf.txt
end
echo "latch_125_ua = $&latch_ua"
let reference_na = i(vref) * 1e9
echo "reference 125 $&reference_na" >> puf.txt
echo "reference_125_na = $&reference_na"
alter vhold dc = 0
tran 50p 19.5n
wrdata puf_125.txt v(clk) v(force) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(q16) v(q17) v(q18) v(q19) v(q20) v(q21) v(q22) v(q23) v(q24) v(q25) v(q26) v(q27) v(q28) v(q29) v(q30) v(q31) v(q32) v(q33) v(q34) v(q35) v(q36) v(q37) v(q38) v(q39) v(q40) v(q41) v(q42) v(q43) v(q44) v(q45) v(q46) v(q47) v(q48) v(q49) v(q50) v(q51) v(q52) v(q53) v(q54) v(q55) v(q56) v(q57) v(q58) v(q59) v(q60) v(q61) v(q62) v(q63) v(qn0) v(qn1) v(qn2) v(qn3) v(qn4) v(qn5) v(qn6) v(qn7) v(qn8) v(qn9) v(qn10) v(qn11) v(qn12) v(qn13) v(qn14) v(qn15) v(qn16) v(qn17) v(qn18) v(qn19) v(qn20) v(qn21) v(qn22) v(qn23) v(qn24) v(qn25) v(qn26) v(qn27) v(qn28) v(qn29) v(qn30) v(qn31) v(qn32) v(qn33) v(qn34) v(qn35) v(qn36) v(qn37) v(qn38) v(qn39) v(qn40) v(qn41) v(qn42) v(qn43) v(qn44) v(qn45) v(qn46) v(qn47) v(qn48) v(qn49) v(qn50) v(qn51) v(qn52) v(qn53) v(qn54) v(qn55) v(qn56) v(qn57) v(qn58) v(qn59) v(qn60) v(qn61) v(qn62) v(qn63) v(xi0.p) v(xi0.pb) v(xi1.p) v(xi1.pb) v(xi2.p) v(xi2.pb) v(xi3.p) v(xi3.pb) v(xi4.p) v(xi4.pb) v(xi5.p) v(xi5.pb) v(xi6.p) v(xi6.pb) v(xi7.p) v(xi7.pb) v(xi8.p) v(xi8.pb) v(xi9.p) v(xi9.pb) v(xi10.p) v(xi10.pb) v(xi11.p) v(xi11.pb) v(xi12.p) v(xi12.pb) v(xi13.p) v(xi13.pb) v(xi14.p) v(xi14.pb) v(xi15.p) v(xi15.pb) v(xi16.p) v(xi16.pb) v(xi17.p) v(xi17.pb) v(xi18.p) v(xi18.pb) v(xi19.p) v(xi19.pb) v(xi20.p) v(xi20.pb) v(xi21.p) v(xi21.pb) v(xi22.p) v(xi22.pb) v(xi23.p) v(xi23.pb) v(xi24.p) v(xi24.pb) v(xi25.p) v(xi25.pb) v(xi26.p) v(xi26.pb) v(xi27.p) v(xi27.pb) v(xi28.p) v(xi28.pb) v(xi29.p) v(xi29.pb) v(xi30.p) v(xi30.pb) v(xi31.p) v(xi31.pb) v(xi32.p) v(xi32.pb) v(xi33.p) v(xi33.pb) v(xi34.p) v(xi34.pb) v(xi35.p) v(xi35.pb) v(xi36.p) v(xi36.pb) v(xi37.p) v(xi37.pb) v(xi38.p) v(xi38.pb) v(xi39.p) v(xi39.pb) v(xi40.p) v(xi40.pb) v(xi41.p) v(xi41.pb) v(xi42.p) v(xi42.pb) v(xi43.p) v(xi43.pb) v(xi44.p) v(xi44.pb) v(xi45.p) v(xi45.pb) v(xi46.p) v(xi46.pb) v(xi47.p) v(xi47.pb) v(xi48.p) v(xi48.pb) v(xi49.p) v(xi49.pb) v(xi50.p) v(xi50.pb) v(xi51.p) v(xi51.pb) v(xi52.p) v(xi52.pb) v(xi53.p) v(xi53.pb) v(xi54.p) v(xi54.pb) v(xi55.p) v(xi55.pb) v(xi56.p) v(xi56.pb) v(xi57.p) v(xi57.pb) v(xi58.p) v(xi58.pb) v(xi59.p) v(xi59.pb) v(xi60.p) v(xi60.pb) v(xi61.p) v(xi61.pb) v(xi62.p) v(xi62.pb) v(xi63.p) v(xi63.pb)
.endc
.end
