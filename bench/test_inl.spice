* test_inl: test mode, DC inputs 0 to 177 mV in five levels at windows of 3, 6, 9 and 12 cycles, SLEN 13
.include $ROOT/circuit/channel.spice
.include $ROOT/bench/include/sequencer_cosim.inc
.include $ROOT/bench/include/pins.inc
.include $ROOT/bench/include/fixture.inc
.include $ROOT/bench/include/rf.inc

.param fr=4e9

* PINS: WSTART 0, SLEN 13; MODE and WLEN from the schedule below
* SLEN 13 is longer than the longest window, so no two windows abut and none gives up the
* equalising gap: each window integrates for WLEN cycles (DR15), as the datasheet's test asks.
Xpins ws0 ws1 ws2 ws3 ws4 ws5 ws6 ws7 nc0 nc1 nc2 nc3 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 nc4 m1 vdd 0
+ pin_code wstart=0 wlen=12 slen=13 mode=0

* SCHEDULE
* Test mode (MODE 01) from reset release to the end of frame 35, then the RF reference in normal
* mode: frame 36 settles, frame 37 gives A's zero reading and frame 38 a 250 mV, 4 GHz burst on A.
* A frame is 2S = 65 ns. The levels are 0, 88.5, 125.2, 153.3 and 177 mV, evenly spaced in input
* squared. The input settles through Rb and Cc with a time constant of about 31 ns at tt and 45 ns
* at ss, so each level after the first waits four frames (5.8 time constants at ss) before its four
* measured frames, at WLEN 3, 6, 9 and 12 in that order, the smallest held values first. Level 0 needs no settling and starts in
* the first frame. A new WLEN is set 40 ns into the frame before the one that uses it, and taken
* at the next wrap; a new level is set 1 ns before the first frame that settles it, after the
* last window of the level before has closed.
Vwl0 dwl0 0 pwl(0 {vdd}
+ 56.25n {vdd} 56.29n 0
+ 121.25n 0 121.29n {vdd}
+ 186.25n {vdd} 186.29n 0
+ 511.25n 0 511.29n {vdd}
+ 576.25n {vdd} 576.29n 0
+ 641.25n 0 641.29n {vdd}
+ 706.25n {vdd} 706.29n 0
+ 1031.25n 0 1031.29n {vdd}
+ 1096.25n {vdd} 1096.29n 0
+ 1161.25n 0 1161.29n {vdd}
+ 1226.25n {vdd} 1226.29n 0
+ 1551.25n 0 1551.29n {vdd}
+ 1616.25n {vdd} 1616.29n 0
+ 1681.25n 0 1681.29n {vdd}
+ 1746.25n {vdd} 1746.29n 0
+ 2071.25n 0 2071.29n {vdd}
+ 2136.25n {vdd} 2136.29n 0
+ 2201.25n 0 2201.29n {vdd}
+ 2266.25n {vdd} 2266.29n 0)
Rwl0 dwl0 wl0 1k
Vwl1 dwl1 0 pwl(0 {vdd}
+ 121.25n {vdd} 121.29n 0
+ 511.25n 0 511.29n {vdd}
+ 641.25n {vdd} 641.29n 0
+ 1031.25n 0 1031.29n {vdd}
+ 1161.25n {vdd} 1161.29n 0
+ 1551.25n 0 1551.29n {vdd}
+ 1681.25n {vdd} 1681.29n 0
+ 2071.25n 0 2071.29n {vdd}
+ 2201.25n {vdd} 2201.29n 0)
Rwl1 dwl1 wl1 1k
Vwl2 dwl2 0 pwl(0 0
+ 56.25n 0 56.29n {vdd}
+ 121.25n {vdd} 121.29n 0
+ 186.25n 0 186.29n {vdd}
+ 511.25n {vdd} 511.29n 0
+ 576.25n 0 576.29n {vdd}
+ 641.25n {vdd} 641.29n 0
+ 706.25n 0 706.29n {vdd}
+ 1031.25n {vdd} 1031.29n 0
+ 1096.25n 0 1096.29n {vdd}
+ 1161.25n {vdd} 1161.29n 0
+ 1226.25n 0 1226.29n {vdd}
+ 1551.25n {vdd} 1551.29n 0
+ 1616.25n 0 1616.29n {vdd}
+ 1681.25n {vdd} 1681.29n 0
+ 1746.25n 0 1746.29n {vdd}
+ 2071.25n {vdd} 2071.29n 0
+ 2136.25n 0 2136.29n {vdd}
+ 2201.25n {vdd} 2201.29n 0
+ 2266.25n 0 2266.29n {vdd})
Rwl2 dwl2 wl2 1k
Vwl3 dwl3 0 pwl(0 0
+ 121.25n 0 121.29n {vdd}
+ 511.25n {vdd} 511.29n 0
+ 641.25n 0 641.29n {vdd}
+ 1031.25n {vdd} 1031.29n 0
+ 1161.25n 0 1161.29n {vdd}
+ 1551.25n {vdd} 1551.29n 0
+ 1681.25n 0 1681.29n {vdd}
+ 2071.25n {vdd} 2071.29n 0
+ 2201.25n 0 2201.29n {vdd})
Rwl3 dwl3 wl3 1k

Vm0 dm0 0 pwl(0 {vdd} 2331.25n {vdd} 2331.29n 0)
Rm0 dm0 m0 1k

* LEVELS
* back to zero once B's last test window has closed
Vdin din 0 pwl(0 0
+ 275.25n 0 275.35n 0.0885
+ 795.25n 0.0885 795.35n 0.1252
+ 1315.25n 0.1252 1315.35n 0.1533
+ 1835.25n 0.1533 1835.35n 0.177
+ 2356.25n 0.177 2356.35n 0)

* TESTER
* The meter reads X at TP with TP and TN open during reset, before test mode is entered, then TP
* and TN are driven at that reading plus and minus half the input from 50 ohm sources.
.model tester_switch sw vt=0.6 vh=0.05 ron=1 roff=1e12
Vphase phase 0 pwl(0 {vdd} 4n {vdd} 4.04n 0)
Vdrive drive 0 pwl(0 0 4.1n 0 4.14n {vdd})
Eread read 0 tp 0 1
Ssample read held phase 0 tester_switch
Chold held 0 10p
Etp tpd 0 vol='v(held)+0.5*v(din)'
Etn tnd 0 vol='v(held)-0.5*v(din)'
Stp tpd tps drive 0 tester_switch
Stn tnd tns drive 0 tester_switch
Rtp tps tp 50
Rtn tns tn 50

* RF INPUT
* at rest until the burst, which fills A's window of frame 38
Venv env 0 pwl(0 0 2486.25n 0 2486.35n 0.25 2516.25n 0.25 2516.35n 0)

* BURST STEP
* The pulse train's corners hold the step to 20 ps through the burst, as in the RF benches, while
* the DC levels run at 250 ps.
Vstep step 0 pulse(0 1 2486.2n 20p 20p 20p 80p 380)
Rstep step 0 1k

.control
set num_threads=1
option method=gear

save outap outan outbp outbn wa wb xch.swa xch.swb tp held vdd
tran 250p 2545n

* CLOSE TIMES OF THE MEASURED FRAMES
* the first window (frame 0, WLEN 3) gives A's grid; frame f closes A's window at
* 65 ns f + 2.5 ns WLEN after the grid's start, and B's 32.5 ns after A's
meas tran ta0 when v(wa)=0.6 fall=1
let start = ta0 - 7.5e-9
compose frame values 0 1 2 3 8 9 10 11 16 17 18 19 24 25 26 27 32 33 34 35
compose wlen values 3 6 9 12 3 6 9 12 3 6 9 12 3 6 9 12 3 6 9 12
compose vin values 0.0 0.0 0.0 0.0 0.0885 0.0885 0.0885 0.0885 0.1252 0.1252 0.1252 0.1252 0.1533 0.1533 0.1533 0.1533 0.177 0.177 0.177 0.177
let ta = start + 65.0e-9*frame + wlen*2.5e-9
let tb = ta + 32.5e-9
let twin = wlen*2.5e-9
meas tran x_read find v(held) at=20n
let x_read_mv = x_read*1000
echo "x_read_mv = $&x_read_mv"
set wr_singlescale
set wr_vecnames
wrdata test_inl.txt outap outan outbp outbn wa wb xch.swa xch.swb vdd
shell PYTHONPATH=$ROOT python3 -m measure inl test_inl.txt --p outap outbp --n outan outbn --close $&ta --close $&tb --input $&vin --window $&twin --name inl_mv

* TEST AND RF FULL SCALE
* 177 mV over 30 ns (frame 35) less the zero reading at 30 ns (frame 3) on each output, the RF
* burst of frame 38 less A's zero reading of frame 37, and their ratio
let ta_full = ta[19]
let tb_full = tb[19]
let ta_zero = ta[3]
let tb_zero = tb[3]
let ta_rf_zero = start + 65.0e-9*37 + 30e-9
let ta_rf_full = start + 65.0e-9*38 + 30e-9
shell PYTHONPATH=$ROOT python3 -m measure held test_inl.txt --p outap outbp --n outan outbn --close $&ta_full --close $&tb_full --zero $&ta_zero --zero $&tb_zero --name test_full_scale_mv
shell PYTHONPATH=$ROOT python3 -m measure held test_inl.txt --p outap --n outan --close $&ta_rf_full --zero $&ta_rf_zero --name rf_full_scale_mv
shell PYTHONPATH=$ROOT python3 -m measure held test_inl.txt --p outap outbp --n outan outbn --close $&ta_full --close $&tb_full --zero $&ta_zero --zero $&tb_zero --per-close $&ta_rf_full --per-zero $&ta_rf_zero --name test_gain

* INTEGRATION TIME OF EACH WINDOW LENGTH
* from the rise to the fall of the window switch's NMOS gate through vdd/2, on A in the frames
* of the last level, where the gates see the largest swing on the Gm output
meas tran supply find v(vdd) at=2n
let half = supply/2
let open3 = start + 65.0e-9*32 - 1e-9
let open6 = start + 65.0e-9*33 - 1e-9
let open9 = start + 65.0e-9*34 - 1e-9
let open12 = start + 65.0e-9*35 - 1e-9
shell PYTHONPATH=$ROOT python3 -m measure interval test_inl.txt --from xch.swa --from-edge rise --to xch.swa --to-edge fall --level $&half --after $&open3 $&open6 $&open9 $&open12 --name window_3_ns window_6_ns window_9_ns window_12_ns
.endc

.include $ROOT/bench/include/margins.inc
.end
