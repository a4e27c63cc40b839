* band: equal 177 mV bursts at 3 and 5 GHz, with a zero reading
.include $ROOT/circuit/channel.spice
.include $ROOT/bench/include/sequencer_cosim.inc
.include $ROOT/bench/include/pins.inc
.include $ROOT/bench/include/fixture.inc

.param tsym=30n t0=16.25n tw=0 amp=0.177

* PINS: WSTART 0, WLEN 12, SLEN 12, MODE 00
Xpins ws0 ws1 ws2 ws3 ws4 ws5 ws6 ws7 wl0 wl1 wl2 wl3 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 m0 m1 vdd 0
+ pin_code wstart=0 wlen=12 slen=12 mode=0

* BURSTS
* symbol pairs (A, B): zero, zero, 3 GHz, zero, 5 GHz
V3 env3 0 pwl(0 0 {t0+4*tsym+tw} 0 {t0+4*tsym+tw+100p} {amp} {t0+6*tsym+tw} {amp} {t0+6*tsym+tw+100p} 0)
V5 env5 0 pwl(0 0 {t0+8*tsym+tw} 0 {t0+8*tsym+tw+100p} {amp} {t0+10*tsym+tw} {amp} {t0+10*tsym+tw+100p} 0)
Bsp sp 0 v=0.5*(v(env3)*sin(2*pi*3e9*time)+v(env5)*sin(2*pi*5e9*time))
Bsn sn 0 v=-0.5*(v(env3)*sin(2*pi*3e9*time)+v(env5)*sin(2*pi*5e9*time))
Rsp sp rfp 100
Rsn sn rfn 100

.control
set num_threads=1
option method=gear
save outap outan outbp outbn wa wb
tran 16p 350n

* CLOSE TIMES
meas tran ta when v(wa)=0.6 fall=2
meas tran tb when v(wb)=0.6 fall=2
let ta3 = ta + 60n
let ta5 = ta + 180n
let tb3 = tb + 60n
let tb5 = tb + 180n
set wr_singlescale
set wr_vecnames
wrdata band.txt outap outan outbp outbn wa wb
shell PYTHONPATH=$ROOT python3 -m measure flatness band.txt --p outap outbp --n outan outbn --close $&ta3 $&ta5 --close $&tb3 $&tb5 --zero $&ta --zero $&tb --name flatness_db
.endc

.include $ROOT/bench/include/margins.inc
.end
