* stream: 33 Mb/s OOK of 4 GHz bursts on both outputs, WLEN = S = 12
.include $ROOT/circuit/channel.spice
.include $ROOT/bench/include/sequencer_cosim.inc
.include $ROOT/bench/include/pins.inc
.include $ROOT/bench/include/fixture.inc
.include $ROOT/bench/include/rf.inc

* SYMBOL GRID
* t0 is the clock edge that opens A's first window; tw places each change of burst in the dead time
* between two windows, after the squarer and Gm delays
.param fr=4e9 tsym=30n t0=16.25n tw=0
.param fs=0.25 small=0.025

* PINS: WSTART 0, WLEN 12, SLEN 12, MODE 00
Xpins ws0 ws1 ws2 ws3 ws4 ws5 ws6 ws7 wl0 wl1 wl2 wl3 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 m0 m1 vdd 0
+ pin_code wstart=0 wlen=12 slen=12 mode=0

* BURSTS
* symbol pairs (A, B): (0,0) (0,0) (fs,0) (small,fs) (0,small) (fs,0) (0,fs) (0,0) (small,0) (0,small) (0,fs)
* Each small or zero reading after a full-scale one on its own output has a zero between, on the other
* output, so the memory of the output and the carry from the window before are read apart. The last
* pair reads A's zero symbol right before a full-scale one on B, the head of the next symbol that a
* late window would take (DR23); the symbols before it are zero on A and small on B.
Venv env 0 pwl(0 0
+ {t0+4*tsym+tw} 0 {t0+4*tsym+tw+100p} {fs}
+ {t0+5*tsym+tw} {fs} {t0+5*tsym+tw+100p} 0
+ {t0+6*tsym+tw} 0 {t0+6*tsym+tw+100p} {small}
+ {t0+7*tsym+tw} {small} {t0+7*tsym+tw+100p} {fs}
+ {t0+8*tsym+tw} {fs} {t0+8*tsym+tw+100p} 0
+ {t0+9*tsym+tw} 0 {t0+9*tsym+tw+100p} {small}
+ {t0+10*tsym+tw} {small} {t0+10*tsym+tw+100p} {fs}
+ {t0+11*tsym+tw} {fs} {t0+11*tsym+tw+100p} 0
+ {t0+13*tsym+tw} 0 {t0+13*tsym+tw+100p} {fs}
+ {t0+14*tsym+tw} {fs} {t0+14*tsym+tw+100p} 0
+ {t0+16*tsym+tw} 0 {t0+16*tsym+tw+100p} {small}
+ {t0+17*tsym+tw} {small} {t0+17*tsym+tw+100p} 0
+ {t0+19*tsym+tw} 0 {t0+19*tsym+tw+100p} {small}
+ {t0+20*tsym+tw} {small} {t0+20*tsym+tw+100p} 0
+ {t0+21*tsym+tw} 0 {t0+21*tsym+tw+100p} {fs})

.control
set num_threads=1
option method=gear
save outap outan outbp outbn wa wb xch.vr
tran 20p 676n

* CLOSE TIMES OF EVERY PAIR
meas tran ta when v(wa)=0.6 fall=1
meas tran tb when v(wb)=0.6 fall=1
let p = 60n
let a0 = ta
let a1 = ta + p
let a2 = ta + 2*p
let a3 = ta + 3*p
let a6 = ta + 6*p
let a7 = ta + 7*p
let a8 = ta + 8*p
let a10 = ta + 10*p
let b0 = tb
let b1 = tb + p
let b3 = tb + 3*p
let b4 = tb + 4*p
let b5 = tb + 5*p
let b7 = tb + 7*p
let b9 = tb + 9*p

* VR SHIFT
meas tran vr_zero avg v(xch.vr) from=60n to=100n
meas tran vr_high max v(xch.vr) from=20n
meas tran vr_low min v(xch.vr) from=20n
let vr_shift_mv = 1000*(vr_high-vr_zero)
if vr_zero-vr_low > vr_high-vr_zero
  let vr_shift_mv = 1000*(vr_zero-vr_low)
end
echo "vr_shift_mv = $&vr_shift_mv"

* FIGURES
let vdiff_a = v(outap)-v(outan)
let vdiff_b = v(outbp)-v(outbn)
set wr_singlescale
set wr_vecnames
wrdata stream.txt outap outan outbp outbn vdiff_a vdiff_b wa wb xch.vr
shell PYTHONPATH=$ROOT python3 -m measure held stream.txt --p outap outbp --n outan outbn --close $&a2 --close $&b3 --zero $&a1 --zero $&b1 --name full_scale_mv
shell PYTHONPATH=$ROOT python3 -m measure held stream.txt --p outap outbp --n outan outbn --close $&a3 --close $&b4 --zero $&a8 --zero $&b9 --name small_after_full_mv
shell PYTHONPATH=$ROOT python3 -m measure held stream.txt --p outap outbp --n outan outbn --close $&a6 --close $&b7 --zero $&a1 --zero $&b1 --name zero_after_full_mv
shell PYTHONPATH=$ROOT python3 -m measure held stream.txt --p outap outbp --n outan outbn --close $&a7 --close $&b5 --zero $&a1 --zero $&b1 --name zero_after_other_full_mv
shell PYTHONPATH=$ROOT python3 -m measure held stream.txt --p outap outbp --n outan outbn --close $&a0 --close $&b0 --zero $&a1 --zero $&b1 --name first_reading_mv
shell PYTHONPATH=$ROOT python3 -m measure held stream.txt --p outap --n outan --close $&a10 --zero $&a1 --name zero_before_other_full_mv
.endc

.include $ROOT/bench/include/margins.inc
.end
