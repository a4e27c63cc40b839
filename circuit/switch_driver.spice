* GATES
.subckt sd_inv a y vdd vss
XMn y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMp y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends sd_inv

* fan-out stage
.subckt sd_inv4 a y vdd vss
XMn y a vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMp y a vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends sd_inv4

* last stage, for about 0.2 pF of switch gates
.subckt sd_drv a y vdd vss
XMn y a vss vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XMp y a vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.4u pd=6.76u
.ends sd_drv

* about 150 ps at tt: a slow inverter
.subckt sd_slow a y vdd vss
XMn y a vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMp y a vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends sd_slow

.subckt sd_nand2 a b y vdd vss
XMn1 y a m vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMn2 m b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMp1 y a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMp2 y b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends sd_nand2

.subckt sd_nor2 a b y vdd vss
XMn1 y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMn2 y b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMp1 m a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMp2 y b m vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends sd_nor2

* low for about 300 ps after a rising edge
.subckt sd_edge a yb vdd vss
Xd1 a d1 vdd vss sd_slow
Xd2 d1 d2 vdd vss sd_slow
Xd3 d2 d3 vdd vss sd_slow
Xn a d3 yb vdd vss sd_nand2
.ends sd_edge

* low for about 1 ns after a rising edge
.subckt sd_edge_long a yb vdd vss
Xd1 a d1 vdd vss sd_slow
Xd2 d1 d2 vdd vss sd_slow
Xd3 d2 d3 vdd vss sd_slow
Xd4 d3 d4 vdd vss sd_slow
Xd5 d4 d5 vdd vss sd_slow
Xd6 d5 d6 vdd vss sd_slow
Xd7 d6 d7 vdd vss sd_slow
Xn a d7 yb vdd vss sd_nand2
.ends sd_edge_long

* low for about 250 ps after a rising edge
.subckt sd_pulse a yb vdd vss
Xd1 a d1 vdd vss sd_slow
Xd2 d1 d2 vdd vss sd_slow
Xd3 d2 d3 vdd vss sd_inv
Xn a d3 yb vdd vss sd_nand2
.ends sd_pulse

* ONE PAIR
* window on about 0.7 ns late, after the equaliser pulse, and off early; hold open from the request
* until the window is off
.subckt sd_pair win rst w wb h hb r rb pd von vdd vss
Xd1 win d1 vdd vss sd_slow
Xd2 d1 d2 vdd vss sd_slow
Xd3 d2 d3 vdd vss sd_slow
Xd4 d3 d4 vdd vss sd_slow
Xn win d4 wonb vdd vss sd_nand2
Xi1 wonb von vdd vss sd_inv4
Xbw wonb w vdd vss sd_drv
Xbwb von wb vdd vss sd_drv

Xnh win von hon vdd vss sd_nor2
Xih hon honb vdd vss sd_inv
Xbh honb h vdd vss sd_drv
Xbhb hon hb vdd vss sd_drv

Xir rst rstb vdd vss sd_inv
Xbr rstb r vdd vss sd_drv
Xir2 rst rb vdd vss sd_drv

* PULL-DOWN PULSES
* at the start of the hold and of the reset, so both buffer outputs settle upward; the reset pulse
* is longer, because the reset must also clear the buffer gate through the hold switch at ss
Xhe hon hpb vdd vss sd_edge
Xre rst rpb vdd vss sd_edge_long
Xpn hpb rpb pd vdd vss sd_nand2
.ends sd_pair

.subckt switch_driver wa wb ra rb test gp gn swa swab sha shab sra srab swb swbb shb shbb srb srbb
+ swd swdb pda pdb tst tstb vdd vss

* PAIRS A AND B
Xa wa ra swa swab sha shab sra srab pda vona vdd vss sd_pair
Xb wb rb swb swbb shb shbb srb srbb pdb vonb vdd vss sd_pair

* DUMP PAIR
* on whenever neither window is, so the Gm cell always sees a pair
Xnd vona vonb dnr vdd vss sd_nor2
Xid dnr dnb vdd vss sd_inv4
Xid2 dnb dn vdd vss sd_inv4
Xbd dnb swd vdd vss sd_drv
Xbdb dn swdb vdd vss sd_drv

* EQUALISING SWITCH
* a pulse of about 0.25 ns from the end of every window, finished before the next window switch closes,
* so the charge left on the Gm outputs reaches neither pair
Xe dn eqn vdd vss sd_pulse
Xei eqn eq vdd vss sd_inv4
XMeq gp eq gn vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.08p ad=3.04p ps=24.7u pd=17.5u
XMeqp gp eqn gn vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.08p ad=3.04p ps=24.7u pd=17.5u

* TEST SELECT
Xt1 test tstb vdd vss sd_inv
Xt2 tstb tst vdd vss sd_inv

* WIRE LOADS
Xwgp gp vss cparasitic c=5f
Xwgn gn vss cparasitic c=5f
.ends switch_driver
