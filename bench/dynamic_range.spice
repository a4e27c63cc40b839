* dynamic_range: 4 GHz bursts of 0 to 250 mV filling 30 ns windows on both outputs, and one past full scale
.include $ROOT/circuit/channel.spice
.include $ROOT/bench/include/sequencer_cosim.inc
.include $ROOT/bench/include/pins.inc
.include $ROOT/bench/include/fixture.inc
.include $ROOT/bench/include/rf.inc

.param fr=4e9 tsym=30n t0=16.25n tw=0 fs=0.25 over=0.295

* PINS: WSTART 0, WLEN 12, SLEN 12, MODE 00
Xpins ws0 ws1 ws2 ws3 ws4 ws5 ws6 ws7 wl0 wl1 wl2 wl3 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 m0 m1 vdd 0
+ pin_code wstart=0 wlen=12 slen=12 mode=0

* BURSTS
* symbol pairs (A, B): two zero pairs, then each amplitude on A and on B in turn. The last, 295 mV,
* holds at least full scale plus 75 mV at every corner, for the headroom margins.
Venv env 0 pwl(0 0
+ {t0+4*tsym+tw} 0 {t0+4*tsym+tw+100p} 12.5m
+ {t0+5*tsym+tw} 12.5m {t0+5*tsym+tw+100p} 0
+ {t0+7*tsym+tw} 0 {t0+7*tsym+tw+100p} 12.5m
+ {t0+8*tsym+tw} 12.5m {t0+8*tsym+tw+100p} 25m
+ {t0+9*tsym+tw} 25m {t0+9*tsym+tw+100p} 0
+ {t0+11*tsym+tw} 0 {t0+11*tsym+tw+100p} 25m
+ {t0+12*tsym+tw} 25m {t0+12*tsym+tw+100p} 50m
+ {t0+13*tsym+tw} 50m {t0+13*tsym+tw+100p} 0
+ {t0+15*tsym+tw} 0 {t0+15*tsym+tw+100p} 50m
+ {t0+16*tsym+tw} 50m {t0+16*tsym+tw+100p} 100m
+ {t0+17*tsym+tw} 100m {t0+17*tsym+tw+100p} 0
+ {t0+19*tsym+tw} 0 {t0+19*tsym+tw+100p} 100m
+ {t0+20*tsym+tw} 100m {t0+20*tsym+tw+100p} 177m
+ {t0+21*tsym+tw} 177m {t0+21*tsym+tw+100p} 0
+ {t0+23*tsym+tw} 0 {t0+23*tsym+tw+100p} 177m
+ {t0+24*tsym+tw} 177m {t0+24*tsym+tw+100p} 250m
+ {t0+25*tsym+tw} 250m {t0+25*tsym+tw+100p} 0
+ {t0+27*tsym+tw} 0 {t0+27*tsym+tw+100p} 250m
+ {t0+28*tsym+tw} 250m {t0+28*tsym+tw+100p} {over}
+ {t0+29*tsym+tw} {over} {t0+29*tsym+tw+100p} 0
+ {t0+31*tsym+tw} 0 {t0+31*tsym+tw+100p} {over})

.control
set num_threads=1
option method=gear
save outap outan outbp outbn wa wb
tran 20p 1010n

* CLOSE TIMES
* A's burst of amplitude i sits in pair 2i, B's in pair 2i+1; the zero readings are those of pair 1
meas tran ta when v(wa)=0.6 fall=2
meas tran tb when v(wb)=0.6 fall=2
let p = 60n
let ta1 = ta + p
let ta2 = ta + 3*p
let ta3 = ta + 5*p
let ta4 = ta + 7*p
let ta5 = ta + 9*p
let ta6 = ta + 11*p
let ta7 = ta + 13*p
let tb1 = tb + 2*p
let tb2 = tb + 4*p
let tb3 = tb + 6*p
let tb4 = tb + 8*p
let tb5 = tb + 10*p
let tb6 = tb + 12*p
let tb7 = tb + 14*p
set wr_singlescale
set wr_vecnames
wrdata dynamic_range.txt outap outan outbp outbn wa wb
shell PYTHONPATH=$ROOT python3 -m measure square-law dynamic_range.txt --p outap outbp --n outan outbn --close $&ta $&ta2 $&ta3 $&ta4 $&ta5 $&ta6 --close $&tb $&tb2 $&tb3 $&tb4 $&tb5 $&tb6 --amplitude 0 25m 50m 100m 177m 250m --name square_law_error_pct
shell PYTHONPATH=$ROOT python3 -m measure square-law dynamic_range.txt --p outap outbp --n outan outbn --close $&ta $&ta1 $&ta2 $&ta3 $&ta4 $&ta5 $&ta6 --close $&tb $&tb1 $&tb2 $&tb3 $&tb4 $&tb5 $&tb6 --amplitude 0 12.5m 25m 50m 100m 177m 250m --name square_law_error_12mv_pct
shell PYTHONPATH=$ROOT python3 -m measure square-law dynamic_range.txt --p outap outbp --n outan outbn --close $&ta $&ta2 $&ta3 $&ta4 $&ta5 $&ta6 $&ta7 --close $&tb $&tb2 $&tb3 $&tb4 $&tb5 $&tb6 $&tb7 --amplitude 0 25m 50m 100m 177m 250m 295m --name square_law_error_over_pct
shell PYTHONPATH=$ROOT python3 -m measure held dynamic_range.txt --p outap outbp --n outan outbn --close $&ta7 --close $&tb7 --zero $&ta6 --zero $&tb6 --name over_full_scale_mv
.endc

.include $ROOT/bench/include/margins.inc
.end
