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
* A starting point near the solution at ss, where gmin and source stepping alone do not reach it
.nodeset v(xch.x)=0.681 v(xch.vr)=0.594 v(xch.vcmo)=0.686 v(xch.sqp)=0.598 v(xch.sqn)=0.598
.nodeset v(xch.gp)=0.696 v(xch.gn)=0.696 v(xch.vbp)=0.634 v(xch.vcn)=0.689 v(xch.vcp)=0.49
.nodeset v(xch.vtn)=0.293 v(xch.xsq.pg)=0.498 v(xch.xbias.vref)=0.595 v(xch.xbias.gvr)=0.146
