* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ibias vdd ibias 20u

* CLOCK AND RESET
* 400 MHz through 50 ohm with 40 ps edges; reset released at 5 ns
Vclk clks 0 pulse(0 {vdd} 1.25n 40p 40p 1.21n 2.5n)
Rclk clks clk 50
Cclk clk 0 10f
Vrst rsts 0 pwl(0 0 5n 0 5.04n {vdd})
Rrst rsts rstn 1k

* DEVICE UNDER TEST
Xseq clk rstn ws0 ws1 ws2 ws3 ws4 ws5 ws6 ws7 wl0 wl1 wl2 wl3 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 m0 m1
+ wa wb ra rb test va vb abut vdd 0 seq_cosim
Xch rfp rfn tp tn ibias wa wb ra rb test abut outap outan outbp outbn vdd 0 channel

* ADC LOAD
Cap outap 0 1p
Can outan 0 1p
Cbp outbp 0 1p
Cbn outbn 0 1p

* OPERATING POINT
* The sequencer's bridges give 0 until its first output event, so the operating point finds both
* pairs in hold, although the sequencer keeps them in reset from power-up. The plates then have
* no DC path and stepping cannot settle them, so they start near VCMO, where the first reset
* cycle puts them. A pivot threshold above ngspice's 0.001 keeps the stepping from stalling at
* -40 C.
.options pivrel=0.1
.ic v(xch.xpa.tp)=0.7 v(xch.xpa.tn)=0.7 v(xch.xpb.tp)=0.7 v(xch.xpb.tn)=0.7
