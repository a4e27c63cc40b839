* SEQUENCER IN ICARUS
* The bridges' thresholds and levels need .param vdd.
.subckt seq_cosim clk rstn ws0 ws1 ws2 ws3 ws4 ws5 ws6 ws7 wl0 wl1 wl2 wl3
+ sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 m0 m1 wa wb ra rb test va vb vdd vss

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
* lists run from din[23] (mode[1]) down to din[0] (clk), and from dout[6]
* (valid_b) down to dout[0] (win_a).
alogic [dm1 dm0 dsl7 dsl6 dsl5 dsl4 dsl3 dsl2 dsl1 dsl0 dwl3 dwl2 dwl1 dwl0
+ dws7 dws6 dws5 dws4 dws3 dws2 dws1 dws0 drstn dclk]
+ [dvb dva dtest drb dra dwb dwa] seq_logic
.model seq_logic d_cosim simulation="ivlng" delay=1p
+ sim_args=["$ROOT/build/sequencer/sequencer_cosim.vvp"]

* OUTPUT BRIDGES
* Edges of 20 ps stand for a register driving the first inverter of a
* switch driver. The 1 ns default would move every window edge by half a
* nanosecond and blur the 200 ps gap between back-to-back windows.
adrive [dwa dwb dra drb dtest dva dvb]
+ [%vd(wa vss) %vd(wb vss) %vd(ra vss) %vd(rb vss) %vd(test vss) %vd(va vss) %vd(vb vss)] seq_drive
.model seq_drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p
.ends seq_cosim
