* measure: ngspice wrdata formats with known answers

* transient: RC step, a 1 mV/ns ramp and a loaded supply
vref ref 0 dc 0.1
vstep step 0 pwl(0 0 10n 0 10.01n 0.3)
rstep step held 1k
cstep held 0 1p
vramp ramp 0 pwl(0 0 60n 60m)
vdd vdd 0 dc 1.2
rload vdd 0 1.2k
iload vdd 0 pwl(0 0 20n 0 20.01n 1m)

* loop gain 1000 / ((1 + s/p1) (1 + s/p2)), p1 = 1 MHz, p2 = 100 MHz
vin in 0 dc 0 ac 1
egain a 0 in 0 1000
r1 a b 1k
c1 b 0 159.1549431p
ebuffer c 0 b 0 1
r2 c loop 1k
c2 loop 0 1.591549431p

* noise: two 1 kOhm resistors, 500 Ohm seen from the output
vnoise nin 0 dc 0 ac 1
rn1 nin nout 1k
rn2 nout 0 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.1n 60n
wrdata tran.txt v(held) v(ref) v(ramp) i(vdd) v(vdd)
ac dec 50 1k 10g
wrdata ac.txt v(loop) mag(v(loop)) ph(v(loop))
noise v(nout) vnoise lin 5001 1k 100g
setplot noise1
wrdata noise.txt onoise_spectrum
noise v(nout) vnoise dec 20 1k 100meg
setplot noise3
wrdata noise_low.txt onoise_spectrum
noise v(nout) vnoise lin 5001 100meg 100g
setplot noise5
wrdata noise_high.txt onoise_spectrum
.endc
.end
