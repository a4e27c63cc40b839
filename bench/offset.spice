* offset: zero input, 30 ns windows, one mismatch sample per run
.include $ROOT/circuit/channel.spice
.include $ROOT/bench/include/sequencer_cosim.inc
.include $ROOT/bench/include/pins.inc
.include $ROOT/bench/include/fixture.inc

* PINS: WSTART 0, WLEN 12, SLEN 12, MODE 00
Xpins ws0 ws1 ws2 ws3 ws4 ws5 ws6 ws7 wl0 wl1 wl2 wl3 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 m0 m1 vdd 0
+ pin_code wstart=0 wlen=12 slen=12 mode=0

* QUIET INPUT
Rsp rfp 0 100
Rsn rfn 0 100

.control
set num_threads=1
option method=gear
save outap outan outbp outbn wa wb
tran 50p 105n

* FIRST READING OF EACH OUTPUT
* The stream bench holds the first reading after power-up within 0.3 mV of the zero reading
* (first_reading), so the run stops after B's first hold.
meas tran ta when v(wa)=0.6 fall=1
meas tran tb when v(wb)=0.6 fall=1
set wr_singlescale
set wr_vecnames
wrdata offset.txt outap outan outbp outbn wa wb
shell PYTHONPATH=$ROOT python3 -m measure held offset.txt --p outap --n outan --close $&ta --name held_a_mv
shell PYTHONPATH=$ROOT python3 -m measure held offset.txt --p outbp --n outbn --close $&tb --name held_b_mv
.endc

.include $ROOT/bench/include/margins.inc
.end
