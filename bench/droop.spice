* droop: a held full-scale reading while the other pair integrates a full-scale burst
.include $ROOT/circuit/channel.spice
.include $ROOT/bench/include/sequencer_cosim.inc
.include $ROOT/bench/include/pins.inc
.include $ROOT/bench/include/fixture.inc
.include $ROOT/bench/include/rf.inc

.param fr=4e9 tsym=30n t0=16.25n tw=0 fs=0.25

* PINS: WSTART 0, WLEN 12, SLEN 12, MODE 00
Xpins ws0 ws1 ws2 ws3 ws4 ws5 ws6 ws7 wl0 wl1 wl2 wl3 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 m0 m1 vdd 0
+ pin_code wstart=0 wlen=12 slen=12 mode=0

* BURSTS
* symbol pairs (A, B): zero, full scale on both, then full scale on A alone while B holds
Venv env 0 pwl(0 0 {t0+2*tsym+tw} 0 {t0+2*tsym+tw+100p} {fs} {t0+5*tsym+tw} {fs} {t0+5*tsym+tw+100p} 0)

.control
set num_threads=1
option method=gear
save outap outan outbp outbn wa wb xch.swa xch.sra xch.swb xch.srb vdd
tran 20p 200n

* CLOSE TIMES
meas tran ta when v(wa)=0.6 fall=2
meas tran tb when v(wb)=0.6 fall=2
set wr_singlescale
set wr_vecnames
wrdata droop.txt outap outan outbp outbn wa wb xch.swa xch.sra xch.swb xch.srb
shell PYTHONPATH=$ROOT python3 -m measure droop droop.txt --p outap outbp --n outan outbn --close $&ta $&tb --name droop_mv --settle-name settle_mv

* HOLD ON THE DRIVER OUTPUTS
* from the window gate's fall at the end of the measured window to the reset gate's rise, the
* shorter of the two pairs, with both gates crossing vdd/2
let before_a = ta - 1e-9
let before_b = tb - 1e-9
meas tran supply find v(vdd) at=2n
let half = supply/2
shell PYTHONPATH=$ROOT python3 -m measure interval droop.txt --from xch.swa xch.swb --from-edge fall --to xch.sra xch.srb --to-edge rise --level $&half --after $&before_a --after $&before_b --smallest hold_ns
.endc

.include $ROOT/bench/include/margins.inc
.end
