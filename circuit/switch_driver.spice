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

* window gate: the first of the two stages between the sequencer and a window switch; its series
* NMOS are wider than its PMOS so that W turns on as soon after the request's slower rising edge as
* it turns off after the falling one, and a window lasts WLEN cycles
.subckt sd_nand2x a b y vdd vss
XMn1 y a m vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMn2 m b vss vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMp1 y a vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMp2 y b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends sd_nand2x

* hold gate: H shuts once W is off, so the hold starts within a few stages of the window's end
.subckt sd_nor2x a b y vdd vss
XMn1 y a vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMn2 y b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMp1 m a vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMp2 y b m vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
.ends sd_nor2x

.subckt sd_nand3 a b c y vdd vss
XMn1 y a m1 vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMn2 m1 b m2 vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMn3 m2 c vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMp1 y a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMp2 y b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMp3 y c vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends sd_nand3

* always-on transmission gate, about one inverter's delay into a driver, so that the NMOS and PMOS
* gates of the equaliser, one inversion apart, turn at the same time and their kicks cancel
.subckt sd_pass a y vdd vss
XMn a vdd y vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMp a vss y vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends sd_pass

* reset stages skewed to fall slowly, so that R turns on (the end of the hold) no earlier than W
* turned off, and off (the start of the window) no later than W turns on
.subckt sd_rinv a y vdd vss
XMn y a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMp y a vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends sd_rinv

.subckt sd_rdrv a y vdd vss
XMn y a vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMp y a vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.4u pd=6.76u
.ends sd_rdrv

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

* six inverters in a row
.subckt sd_inv6 a y vdd vss
Xd1 a d1 vdd vss sd_inv
Xd2 d1 d2 vdd vss sd_inv
Xd3 d2 d3 vdd vss sd_inv
Xd4 d3 d4 vdd vss sd_inv
Xd5 d4 d5 vdd vss sd_inv
Xd6 d5 y vdd vss sd_inv
.ends sd_inv6

* gate load alone, the gates of an NMOS and a PMOS with their channels tied to the rails
.subckt sd_load a vdd vss wn=1u wp=2u
XMn vss a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*wn+0.68u} pd={2*wn+0.68u}
XMp vdd a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*wp+0.68u} pd={2*wp+0.68u}
.ends sd_load

* ONE PAIR
* Every edge follows the sequencer's own edge by two gates, so each edge of W, R and the pull-downs
* comes one latency L_d after its clock edge (H a few stages later, as it must follow W): a window
* integrates for WLEN cycles and the hold keeps its full 2S - WLEN - 1 cycles. W opens only once the other pair's window has been shut
* for the equalising gap (okn high), so only an abutting window gives up the gap, from its start.
* H opens with the request and shuts once W is off. recn is low while W is on or idleb is low, and
* for the gap after.
.subckt sd_pair win rst okn idleb w wb h hb r rb pd wonb wonbd recn vdd vss
* wonb drives the window gate, von, on and the dump pair's decode, so that W follows the request within
* two stages and the dump pair lets go of the Gm output a stage after W takes it; a small copy,
* wonbd, decodes the equaliser
Xn win okn wonb vdd vss sd_nand2x
Xnd win okn wonbd vdd vss sd_nand2
Xi1 wonb von vdd vss sd_inv4
Xbw wonb w vdd vss sd_drv
Xbwb von wb vdd vss sd_drv

Xnh win von hon vdd vss sd_nor2x
Xih hon honb vdd vss sd_inv4
Xbh honb h vdd vss sd_drv
Xbhb hon hb vdd vss sd_drv

* R follows its request as W does, its turn-on a little later
Xir rst rstb vdd vss sd_rinv
Xbr rstb r vdd vss sd_drv
Xir2 rst rb vdd vss sd_rdrv

* RECENT WINDOW
* on is high while W is on or idleb is low (abut_idle, standing in for a closing window of the
* other pair); its gate load is part of the gap below
Xon wonb idleb on vdd vss sd_nand2
Xonl on vdd vss sd_load wn=1.5u wp=3u
* on delayed by four small and four slow inverters (and six more on the way to the other pair's
* okn) sets the equalising gap between abutting windows: about 1.16 ns at tt, 1.58 ns at ss and
* 0.94 ns at ff from the closing W to the opening one. The PMOS cascode sources of the Gm cell, which the equaliser cannot reach, keep a share of
* the closing symbol with a time constant of about 0.45 ns, and the CMFB's sense followers one of
* about 0.15 ns; the gap lets both run out into the dump pair before the next window opens.
Xg1 on g1 vdd vss sd_inv
Xg2 g1 g2 vdd vss sd_inv
Xg3 g2 g3 vdd vss sd_inv
Xg4 g3 g4x vdd vss sd_inv
Xg5 g4x g5 vdd vss sd_slow
Xg6 g5 g6 vdd vss sd_slow
Xg7 g6 g7 vdd vss sd_slow
Xg8 g7 g4 vdd vss sd_slow
Xgn on g4 recn vdd vss sd_nor2

* PULL-DOWN PULSES
* at the start of the hold and of the reset, so both buffer outputs settle upward; the reset pulse
* is longer, because the reset must also clear the buffer gate through the hold switch at ss
Xhe hon hpb vdd vss sd_edge
Xre rst rpb vdd vss sd_edge_long
Xpn hpb rpb pd vdd vss sd_nand2
.ends sd_pair

.subckt switch_driver wa wb ra rb test gp gn sqp sqn d1 d2 swa swab sha shab sra srab swb swbb shb shbb
+ srb srbb swd swdb pda pdb tst tstb abut vdd vss

* PAIRS A AND B
* each pair's window waits for the other's recent flag, passed through six inverters so that the
* equaliser is off before the opening W turns on
Xa wa ra okb vdd swa swab sha shab sra srab pda wonba wonbda recna vdd vss sd_pair
Xb wb rb oka idleb swb swbb shb shbb srb srbb pdb wonbb wonbdb recnb vdd vss sd_pair
Xoa recna oka vdd vss sd_inv6
Xob recnb okb vdd vss sd_inv6

* WINDOW STAND-IN
* abut_idle is high while the windows abut (WLEN = S) and neither is open, and falls as A's window
* after a reset or idle cycles is requested. It enters B's recent flag as a closing B window would,
* so that this window waits out the same gap, with the equaliser on, as every later one. Its gate
* copies the window NAND, and the loads copy those of a window input and of wonb, so that its edge
* keeps pace with a closing window's at every corner.
Xin abut vdd idleb vdd vss sd_nand2x
Xinl abut vdd vss sd_load wn=4u wp=8u
Xidl idleb vdd vss sd_load wn=7u wp=12u

* DUMP PAIR
* on whenever neither window is
Xnd wonba wonbb dmpb vdd vss sd_nand2
Xid dmpb dmp vdd vss sd_inv4
Xbd dmpb swd vdd vss sd_drv
Xbdb dmp swdb vdd vss sd_drv

* EQUALISING SWITCHES
* on from the closing W's turn-off until the opening W's turn-on, so never across a closing or an
* opening pair: both windows off (wonbd) and a window closed within the gap (anyrec). They short the
* Gm outputs, the squarer outputs and the Gm cell's NMOS cascode sources, the three nodes that
* still hold the closing symbol's share of the path. The squarer outputs sit near VR, where the
* NMOS has little drive, so their gate is mostly PMOS; the cascode sources sit near 0.36 V, where
* the NMOS does the work.
Xeo recna recnb anyrec vdd vss sd_nand2
Xen wonbda wonbdb anyrec eqr vdd vss sd_nand3
Xpe eqr eqrd vdd vss sd_pass
Xeb eqrd eq vdd vss sd_drv
Xei eqr eqi vdd vss sd_inv4
Xebn eqi eqn vdd vss sd_drv
XMeq gp eq gn vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.08p ad=3.04p ps=24.7u pd=17.5u
XMeqp gp eqn gn vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.08p ad=3.04p ps=24.7u pd=17.5u
XMes sqp eq sqn vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.04p ad=1.52p ps=12.35u pd=8.76u
XMesp sqp eqn sqn vdd sg13_lv_pmos w=32u l=0.13u ng=4 as=8.16p ad=6.08p ps=49.4u pd=35u
XMed d1 eq d2 vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.04p ad=1.52p ps=12.35u pd=8.76u
XMedp d1 eqn d2 vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* TEST SELECT
Xt1 test tstb vdd vss sd_inv
Xt2 tstb tst vdd vss sd_inv

* WIRE LOADS
Xwgp gp vss cparasitic c=5f
Xwgn gn vss cparasitic c=5f
Xwsp sqp vss cparasitic c=5f
Xwsn sqn vss cparasitic c=5f
Xwdp d1 vss cparasitic c=5f
Xwdn d2 vss cparasitic c=5f
.ends switch_driver
