* SEQUENCER IN ICARUS
* The bridges' thresholds and levels need .param vdd.
.subckt seq_cosim clk rstn ws0 ws1 ws2 ws3 ws4 ws5 ws6 ws7 wl0 wl1 wl2 wl3
+ sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 m0 m1 wa wb ra rb test va vb abut vdd vss

* INPUT BRIDGES
asense [%vd(clk vss) %vd(rstn vss) %vd(ws0 vss) %vd(ws1 vss) %vd(ws2 vss) %vd(ws3 vss)
+ %vd(ws4 vss) %vd(ws5 vss) %vd(ws6 vss) %vd(ws7 vss) %vd(wl0 vss) %vd(wl1 vss)
+ %vd(wl2 vss) %vd(wl3 vss) %vd(sl0 vss) %vd(sl1 vss) %vd(sl2 vss) %vd(sl3 vss)
+ %vd(sl4 vss) %vd(sl5 vss) %vd(sl6 vss) %vd(sl7 vss) %vd(m0 vss) %vd(m1 vss)]
+ [dclk drstn dws0 dws1 dws2 dws3 dws4 dws5 dws6 dws7 dwl0 dwl1 dwl2 dwl3
+ dsl0 dsl1 dsl2 dsl3 dsl4 dsl5 dsl6 dsl7 dm0 dm1] seq_sense
.model seq_sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* LOGIC
* The Icarus bridge takes each vector from its most significant bit, so the
* lists run from din[23] (mode[1]) down to din[0] (clk), and from dout[7]
* (abut_idle) down to dout[0] (win_a).
alogic [dm1 dm0 dsl7 dsl6 dsl5 dsl4 dsl3 dsl2 dsl1 dsl0 dwl3 dwl2 dwl1 dwl0
+ dws7 dws6 dws5 dws4 dws3 dws2 dws1 dws0 drstn dclk]
+ [dabut dvb dva dtest drb dra dwb dwa] seq_logic
.model seq_logic d_cosim simulation="ivlng" delay={tcq_start}
+ sim_args=["$ROOT/build/sequencer/sequencer_cosim.vvp"]

* OUTPUT BRIDGES
* The outputs come from sg13g2_dfrbpq_1, the flop that scripts/map_sequencer.tcl maps to, and
* carry its clock-to-output delay and edges from the kit's Liberty at each corner, for a clock
* slew of 0.0966 ns (an index point, a buffered clock) and the load of what each output drives:
* the switch driver's window input (32 fF) and reset input (34 fF), measured by .ac at tt, with
* a few fF of wire, taken as 37 fF for both and for abut_idle (whose input copies a window input's
* gates), and 10 fF for the test and valid outputs. In the
* Liberty tables the load moves the start of an edge by under 6 ps and shows as a slower edge, so
* the logic's delay is the mean start (the Liberty delay less half the edge) and each bridge
* ramps over the Liberty 20-80% transition divided by 0.6. The window and reset outputs then
* cross vdd/2 within 8 ps of the Liberty delay, and the test and valid outputs within 14 ps:
*   corner  Liberty               load    CLK->Q rise/fall  transition rise/fall
*   tt      typ_1p20V_25C         37 fF   298 / 277 ps      158 / 119 ps
*                                 10 fF   220 / 214 ps       52 /  40 ps
*   ss      slow_1p08V_125C       37 fF   447 / 425 ps      243 / 198 ps
*                                 10 fF   327 / 321 ps       80 /  66 ps
*   ff      fast_1p32V_m40C       37 fF   202 / 192 ps      101 /  82 ps
*                                 10 fF   152 / 150 ps       34 /  28 ps
* A deck gets only {vdd} and the temperature from signoff (the locked corners carry no
* parameters), so the corner is picked here from vdd: 1.08 V is ss, 1.32 V is ff, else tt.
.param tcq_corner={vdd < 1.14 ? 2 : (vdd > 1.26 ? 3 : 1)}
.param tcq_start={tcq_corner == 2 ? 252e-12 : (tcq_corner == 3 ? 121e-12 : 172e-12)}
.param tcq_d_rise={tcq_corner == 2 ? 406e-12 : (tcq_corner == 3 ? 169e-12 : 263e-12)}
.param tcq_d_fall={tcq_corner == 2 ? 330e-12 : (tcq_corner == 3 ? 136e-12 : 199e-12)}
.param tcq_o_rise={tcq_corner == 2 ? 133e-12 : (tcq_corner == 3 ? 56e-12 : 86e-12)}
.param tcq_o_fall={tcq_corner == 2 ? 110e-12 : (tcq_corner == 3 ? 46e-12 : 67e-12)}
adrived [dwa dwb dra drb dabut] [%vd(wa vss) %vd(wb vss) %vd(ra vss) %vd(rb vss) %vd(abut vss)] seq_drive_d
adriveo [dtest dva dvb] [%vd(test vss) %vd(va vss) %vd(vb vss)] seq_drive_o
.model seq_drive_d dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise={tcq_d_rise} t_fall={tcq_d_fall}
.model seq_drive_o dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise={tcq_o_rise} t_fall={tcq_o_fall}
.ends seq_cosim
