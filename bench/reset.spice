* reset: the first full-scale readings after a long reset in mid-stream, WLEN = S = 12
.include $ROOT/circuit/channel.spice
.include $ROOT/bench/include/sequencer_cosim.inc
.include $ROOT/bench/include/pins.inc
.include $ROOT/bench/include/fixture.inc
.include $ROOT/bench/include/rf.inc

* GRID
* t0 opens A's first window after power-up. RSTN falls at trst, halfway through A's third window
* while B holds a full-scale reading, and rises again at trel, 195 ns (78 cycles) later. The first
* window after the release opens at the fifth rising clock edge after it, t1. In reset each pair is
* tied to VCMO through at most 43 kohm, so the plan's budget for switch leakage (0.5 mV in a
* 27.5 ns hold on 1 pF, about 18 pA) moves its common mode by under a microvolt however long the
* reset lasts; 195 ns is more than four time constants of those switches on 1 pF.
.param fr=4e9 tsym=30n t0=16.25n trst=150n trel=345n t1=356.25n
.param fs=0.25

* PINS: WSTART 0, WLEN 12, SLEN 12, MODE 00
Xpins ws0 ws1 ws2 ws3 ws4 ws5 ws6 ws7 wl0 wl1 wl2 wl3 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 m0 m1 vdd 0
+ pin_code wstart=0 wlen=12 slen=12 mode=0

* RESET IN MID-STREAM
* The tester's second reset driver, 10 ohm, overrides the fixture's 1 kohm one: it follows the
* power-up release at 5 ns and adds the reset from trst to trel (RSTN then sits at 12 mV).
Vdip dips 0 pwl(0 0 5n 0 5.04n {vdd} {trst} {vdd} {trst+40p} 0 {trel} 0 {trel+40p} {vdd})
Rdip dips rstn 10

* BURSTS
* A full-scale carrier from A's first window to the end, through the reset, so that the pairs
* enter the reset full and the Gm cell drives them throughout it. Each output's first reading
* after the release is compared with its second.
Venv env 0 pwl(0 0 {t0} 0 {t0+100p} {fs})

.control
set num_threads=1
option method=gear
save outap outan outbp outbn wa wb rstn
tran 20p 510n
* CLOSE TIMES OF THE FIRST TWO WINDOWS OF EACH PAIR AFTER THE RELEASE
meas tran ta when v(wa)=0.6 fall=1 td=350n
meas tran tb when v(wb)=0.6 fall=1 td=350n
let p = 60n
let a0 = ta
let a1 = ta + p
let b0 = tb
let b1 = tb + p
* A's first window after the release must close 12 cycles after t1, and B's 12 cycles later.
let a0_expected = 386.25n
let b0_expected = 416.25n
if abs(a0 - a0_expected) > 0.5n
  echo "reset: A's first window after the release closes at $&a0, expected $&a0_expected"
  quit 1
end
if abs(b0 - b0_expected) > 0.5n
  echo "reset: B's first window after the release closes at $&b0, expected $&b0_expected"
  quit 1
end
set wr_singlescale
set wr_vecnames
wrdata reset.txt outap outan outbp outbn wa wb rstn
shell PYTHONPATH=$ROOT python3 -m measure held reset.txt --p outap outbp --n outan outbn --close $&a0 --close $&b0 --zero $&a1 --zero $&b1 --name reset_reading_mv
shell PYTHONPATH=$ROOT python3 -m measure held reset.txt --p outap outbp --n outan outbn --close $&a1 --close $&b1 --name reset_full_scale_mv
.endc

.include $ROOT/bench/include/margins.inc
.end
