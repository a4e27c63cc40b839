* power: the channel at 33 Mb/s, full-scale bursts on A and zero on B
.include $ROOT/circuit/channel.spice
.include $ROOT/bench/include/sequencer_cosim.inc
.include $ROOT/bench/include/pins.inc
.include $ROOT/bench/include/fixture.inc
.include $ROOT/bench/include/rf.inc

.param fr=4e9 tsym=30n t0=16.25n tw=0 fs=0.25

* PINS: WSTART 0, WLEN 12, SLEN 12, MODE 00
Xpins ws0 ws1 ws2 ws3 ws4 ws5 ws6 ws7 wl0 wl1 wl2 wl3 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 m0 m1 vdd 0
+ pin_code wstart=0 wlen=12 slen=12 mode=0

* BURSTS ON A ONLY
Venv env 0 pwl(0 0
+ {t0+2*tsym+tw} 0 {t0+2*tsym+tw+100p} {fs} {t0+3*tsym+tw} {fs} {t0+3*tsym+tw+100p} 0
+ {t0+4*tsym+tw} 0 {t0+4*tsym+tw+100p} {fs} {t0+5*tsym+tw} {fs} {t0+5*tsym+tw+100p} 0)

.control
set num_threads=1
option method=gear
save vdd vdd#branch wa wb
tran 20p 200n
* the sequencer's first window on each pair, which bench/power.sh checks
meas tran open_a when v(wa)=0.6 rise=1
meas tran open_b when v(wb)=0.6 rise=1
set wr_singlescale
set wr_vecnames
wrdata power_channel.txt vdd vdd#branch
let from = 16.25e-9 + 60e-9
let to = from + 120e-9
shell PYTHONPATH=$ROOT python3 -m measure power power_channel.txt --current vdd#branch --vdd vdd --from $&from --to $&to --name channel_power_mw
.endc

.include $ROOT/bench/include/margins.inc
.end
