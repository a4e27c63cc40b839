* noise: held-output noise estimate from .noise, with the held gain from a run of the same deck

* SUPPLY, BIAS AND MODE
Vdd vdd 0 {vdd}
Ibias vdd ibias 20u
Vtst tst 0 0
Vtstb tstb 0 {vdd}

* RF INPUT AT REST
Vin sp 0 dc 0 ac 1
Rsp sp rfp 100
Rsn rfn 0 100

* CHAIN
Xsq rfp rfn tp tn sqp sqn x vr vbn tst tstb vdd 0 squarer
Xgm sqp sqn gp gn vcmo vr vbn vdd 0 vtn vbp vcp vcn gp gn gd1 gd2 gm_cell
Xbias ibias vbn vtn vbp vcp vcn vr vcmo vdd 0 bias

* CURRENT SENSE
* the Gm outputs are held at VCMO, and H gives the differential output current as a voltage (1 V per A)
Ecm cm 0 vcmo 0 1
Vsp gp cm 0
Vsn gn cm 0
Hdiff idiff 0 poly(2) vsp vsn 0 1 -1

* GAIN RUN
* A second slice with its own bias, so that it adds nothing to the current noise above: squarer at
* rest, Gm cell, the three pairs and one buffer. Pair A resets, integrates a small differential
* charge at the Gm outputs and holds it.
Ibias2 vdd ibias2 20u
Xbias2 ibias2 vbn2 vtn2 vbp2 vcp2 vcn2 vr2 vcmo2 vdd 0 bias
Rs2p rf2p 0 100
Rs2n rf2n 0 100
Xsq2 rf2p rf2n tp2 tn2 sq2p sq2n x2 vr2 vbn2 0 vdd vdd 0 squarer
Xgm2 sq2p sq2n g2p g2n vcmo2 vr2 vbn2 vdd 0 vtn2 vbp2 vcp2 vcn2 g2p g2n g2d1 g2d2 gm_cell
Xpa2 g2p g2n h2p h2n vcmo2 w2 w2b h2 h2b r2 r2b vdd 0 cap_pair
Xpb2 g2p g2n hb2p hb2n vcmo2 0 vdd vdd 0 vdd 0 vdd 0 cap_pair
Xpd2 g2p g2n vcmo2 vcmo2 vcmo2 0 vdd vdd 0 vdd 0 vdd 0 cap_pair
Xba2 h2p h2n o2p o2n 0 vbn2 vdd 0 sf_buffer
Co2p o2p 0 1p
Co2n o2n 0 1p

* reset to 5 ns, window from 5.2 to 30 ns, hold from 30.3 ns
Vr2 r2 0 pwl(0 {vdd} 5n {vdd} 5.04n 0)
Vr2b r2b 0 pwl(0 0 5n 0 5.04n {vdd})
Vw2 w2 0 pwl(0 0 5.2n 0 5.24n {vdd} 30n {vdd} 30.04n 0)
Vw2b w2b 0 pwl(0 {vdd} 5.2n {vdd} 5.24n 0 30n 0 30.04n {vdd})
Vh2 h2 0 pwl(0 {vdd} 5n {vdd} 5.04n 0 30.3n 0 30.34n {vdd})
Vh2b h2b 0 pwl(0 0 5n 0 5.04n {vdd} 30.3n {vdd} 30.34n 0)

* 1 uA into g2p and out of g2n for 10 ns, about 20 mV across the pair
Iq g2n q2 pwl(0 0 10n 0 10.1n 1u 20n 1u 20.1n 0)
Vq q2 g2p 0

* PAIR CAPACITANCE
* window closed, reset and hold open; the plate's reactance at 1 MHz gives C a side
Xpc cp cn vcmo2 vcmo2 vcmo2 vdd 0 0 vdd 0 vdd vdd 0 cap_pair
Rcp cp vcmo2 1g
Rcn cn vcmo2 1g
Icp 0 cp dc 0 ac 1

* BUFFER ALONE
* both gates on one node, so that only the buffer's own noise reaches the differential output
Xbn vcmo2 vcmo2 obp obn 0 vbn2 vdd 0 sf_buffer
Cobp obp 0 1p
Cobn obn 0 1p

* TEMPERATURE
Bkelvin kelvin 0 v=temper+273.15

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* NOISE
* noise below 1 kHz drifts over more than a millisecond, so it counts with the offset and the zero reading
op
let tk = v(kelvin)
set kelvin = "$&tk"
noise v(idiff) Vin dec 20 1k 5meg
setplot noise1
wrdata noise_low.txt onoise_spectrum
noise v(idiff) Vin lin 400 5meg 1g
setplot noise3
wrdata noise_high.txt onoise_spectrum
* The buffer's band is cut at 10 GHz, 30 times its pole with 1 pF. Above it the models' induced
* gate noise takes over and does not roll off, which no sampler at the output would see.
noise v(obp,obn) Vin dec 20 1k 10g
setplot noise5
wrdata noise_buffer.txt onoise_spectrum

* CAPACITANCE
ac lin 1 1meg 1meg
let cside = -1/(2*pi*1e6*imag(v(cp)))
set capacitance = "$&cside"

* HELD GAIN
option method=gear
tran 10p 40n
let od = v(o2p)-v(o2n)
let pd = v(xpa2.tp)-v(xpa2.tn)
meas tran od0 avg od from=3n to=4.5n
meas tran od1 avg od from=35n to=40n
meas tran pd0 avg pd from=3n to=4.5n
meas tran pd1 avg pd from=30.1n to=30.25n
meas tran charge integ i(vq) from=0 to=30n
let gain = (od1-od0)/(2*charge)
let hold = (od1-od0)/(pd1-pd0)
echo "held gain $&gain V/C, $&hold V/V, pair $capacitance F a side at $kelvin K"
shell PYTHONPATH=$ROOT python3 -m measure.noise noise_low.txt noise_high.txt --density onoise_spectrum --window 30n --low 1k --gain $&gain --hold-gain $&hold --capacitance $capacitance --kelvin $kelvin --buffer noise_buffer.txt --buffer-high 10g --name held_noise_mv
.endc
.end
