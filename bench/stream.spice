* stream: 33 Mb/s OOK of 4 GHz bursts on both outputs, WLEN = S = 12
.include $ROOT/circuit/channel.spice
.include $ROOT/bench/include/sequencer_cosim.inc
.include $ROOT/bench/include/pins.inc
.include $ROOT/bench/include/fixture.inc
.include $ROOT/bench/include/rf.inc

* SYMBOL GRID
* t0 is the clock edge that opens A's first window; the bursts change at the clock edges (tw = 0),
* and each window edge follows its clock edge by the drivers' latency
.param fr=4e9 tsym=30n t0=16.25n tw=0
.param fs=0.25 small=0.025

* PINS: WSTART 0, WLEN 12, SLEN 12, MODE 00
Xpins ws0 ws1 ws2 ws3 ws4 ws5 ws6 ws7 wl0 wl1 wl2 wl3 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 m0 m1 vdd 0
+ pin_code wstart=0 wlen=12 slen=12 mode=0

* BURSTS
* symbols (A even, B odd), amplitude and what each reading measures:
*   s0 A 0 first A      s1 B 0 first B      s2 A 0 zero A       s3 B 0 zero B
*   s4 A 0 head A       s5 B fs full B      s6 A 0 carry A      s7 B small memory B
*   s8 A 0              s9 B 0              s10 A fs full A     s11 B 0 carry B
*   s12 A small mem A   s13 B 0             s14 A 0             s15 B fs
*   s16 A 0             s17 B 0 zero mem B  s18 A 0             s19 B 0 head B
*   s20 A fs            s21 B 0             s22 A 0 zero mem A  s23 B small small B
*   s24 A small small A s25 B 0
* Each effect is read apart from the others: a small or zero reading after a full-scale one on
* its own output has a zero between, on the other output; a reading right after a full-scale
* window of the other pair (carry) or right before one (head, DR23) has zeros on every other
* side; and no other reading is followed by a full-scale symbol on the other output, whose head
* a window that closes late would take.
Venv env 0 pwl(0 0
+ {t0+5*tsym+tw} 0 {t0+5*tsym+tw+100p} {fs}
+ {t0+6*tsym+tw} {fs} {t0+6*tsym+tw+100p} 0
+ {t0+7*tsym+tw} 0 {t0+7*tsym+tw+100p} {small}
+ {t0+8*tsym+tw} {small} {t0+8*tsym+tw+100p} 0
+ {t0+10*tsym+tw} 0 {t0+10*tsym+tw+100p} {fs}
+ {t0+11*tsym+tw} {fs} {t0+11*tsym+tw+100p} 0
+ {t0+12*tsym+tw} 0 {t0+12*tsym+tw+100p} {small}
+ {t0+13*tsym+tw} {small} {t0+13*tsym+tw+100p} 0
+ {t0+15*tsym+tw} 0 {t0+15*tsym+tw+100p} {fs}
+ {t0+16*tsym+tw} {fs} {t0+16*tsym+tw+100p} 0
+ {t0+20*tsym+tw} 0 {t0+20*tsym+tw+100p} {fs}
+ {t0+21*tsym+tw} {fs} {t0+21*tsym+tw+100p} 0
+ {t0+23*tsym+tw} 0 {t0+23*tsym+tw+100p} {small}
+ {t0+25*tsym+tw} {small} {t0+25*tsym+tw+100p} 0)

.control
set num_threads=1
option method=gear
save outap outan outbp outbn wa wb xch.vr
tran 20p 795n

* CLOSE TIMES OF EVERY PAIR
* A's window of symbol 2k closes at ak, B's of symbol 2k + 1 at bk
meas tran ta when v(wa)=0.6 fall=1
meas tran tb when v(wb)=0.6 fall=1
let p = 60n
let a0 = ta
let a1 = ta + p
let a2 = ta + 2*p
let a3 = ta + 3*p
let a5 = ta + 5*p
let a6 = ta + 6*p
let a11 = ta + 11*p
let a12 = ta + 12*p
let b0 = tb
let b1 = tb + p
let b2 = tb + 2*p
let b3 = tb + 3*p
let b5 = tb + 5*p
let b8 = tb + 8*p
let b9 = tb + 9*p
let b11 = tb + 11*p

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
shell PYTHONPATH=$ROOT python3 -m measure held stream.txt --p outap outbp --n outan outbn --close $&a5 --close $&b2 --zero $&a1 --zero $&b1 --name full_scale_mv
shell PYTHONPATH=$ROOT python3 -m measure held stream.txt --p outap outbp --n outan outbn --close $&a6 --close $&b3 --zero $&a12 --zero $&b11 --name small_after_full_mv
shell PYTHONPATH=$ROOT python3 -m measure held stream.txt --p outap outbp --n outan outbn --close $&a11 --close $&b8 --zero $&a1 --zero $&b1 --name zero_after_full_mv
shell PYTHONPATH=$ROOT python3 -m measure held stream.txt --p outap outbp --n outan outbn --close $&a3 --close $&b5 --zero $&a1 --zero $&b1 --name zero_after_other_full_mv
shell PYTHONPATH=$ROOT python3 -m measure held stream.txt --p outap outbp --n outan outbn --close $&a0 --close $&b0 --zero $&a1 --zero $&b1 --name first_reading_mv
shell PYTHONPATH=$ROOT python3 -m measure held stream.txt --p outap outbp --n outan outbn --close $&a2 --close $&b9 --zero $&a1 --zero $&b1 --name zero_before_other_full_mv
.endc

.include $ROOT/bench/include/margins.inc
.end
