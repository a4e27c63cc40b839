.subckt cap_pair gp gn op on vcmo w wb h hb r rb vdd vss

* CAPACITORS
* 1.0 pF each, as six 10.5 um units in parallel (1.0023 pF in the kit's model, against 1.0026 pF for
* one 25.8 um square): the units of the common-centroid array drawn by layout/cap_pair.py
XC1a tp vss cap_cmim w=10.5u l=10.5u
XC1b tp vss cap_cmim w=10.5u l=10.5u
XC1c tp vss cap_cmim w=10.5u l=10.5u
XC1d tp vss cap_cmim w=10.5u l=10.5u
XC1e tp vss cap_cmim w=10.5u l=10.5u
XC1f tp vss cap_cmim w=10.5u l=10.5u
XC2a tn vss cap_cmim w=10.5u l=10.5u
XC2b tn vss cap_cmim w=10.5u l=10.5u
XC2c tn vss cap_cmim w=10.5u l=10.5u
XC2d tn vss cap_cmim w=10.5u l=10.5u
XC2e tn vss cap_cmim w=10.5u l=10.5u
XC2f tn vss cap_cmim w=10.5u l=10.5u

* WINDOW SWITCHES
* About 2 kohm at ss. A larger switch adds channel charge, which makes the integration gain depend
* on the swing. A smaller one raises R_on, and the CMFB loop then crosses over on the Gm node's own
* capacitance.
XM1 gp w tp vss sg13_lv_nmos w=4u l=0.3u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XM2 gp wb tp vdd sg13_lv_pmos w=8u l=0.3u ng=2 as=2.32p ad=1.16p ps=17.16u pd=8.58u
XM3 gn w tn vss sg13_lv_nmos w=4u l=0.3u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XM4 gn wb tn vdd sg13_lv_pmos w=8u l=0.3u ng=2 as=2.32p ad=1.16p ps=17.16u pd=8.58u

* RESET
* R_on C/2 is 270 ps at ss with both plates at VCMO, less while they are apart
XM5 tp r tn vss sg13_lv_nmos w=14u l=0.3u ng=2 as=4.06p ad=2.03p ps=29.16u pd=14.58u
XM6 tp rb tn vdd sg13_lv_pmos w=42u l=0.3u ng=5 as=7.308p ad=7.308p ps=52.14u pd=52.14u
* Common mode set to VCMO during reset, so it is not left to leakage. Kept weak (14 to 43 kohm)
* so that in the dump state the CMFB loop gain stays above one.
XM7 tp r vcmo vss sg13_lv_nmos w=0.5u l=1u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XM8 tp rb vcmo vdd sg13_lv_pmos w=1u l=1u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XM9 tn r vcmo vss sg13_lv_nmos w=0.5u l=1u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XM10 tn rb vcmo vdd sg13_lv_pmos w=1u l=1u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* HOLD SWITCHES
* Sized to clear the buffer gate within the reset cycle. The buffer output drags the gate
* through the follower's Cgs while it settles, so a 2 um switch left 20 mV on the gate at ss.
XM11 tp h op vss sg13_lv_nmos w=4u l=0.3u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XM12 tp hb op vdd sg13_lv_pmos w=8u l=0.3u ng=2 as=2.32p ad=1.16p ps=17.16u pd=8.58u
XM13 tn h on vss sg13_lv_nmos w=4u l=0.3u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XM14 tn hb on vdd sg13_lv_pmos w=8u l=0.3u ng=2 as=2.32p ad=1.16p ps=17.16u pd=8.58u

* WIRING: drawn (layout/cap_pair.py); the extracted netlist carries it
.ends cap_pair
