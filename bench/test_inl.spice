* test_inl: test mode, DC inputs 0 to 177 mV in eight steps at windows of 3, 6, 9 and 12 cycles
.include $ROOT/circuit/channel.spice
.include $ROOT/bench/include/sequencer_cosim.inc
.include $ROOT/bench/include/pins.inc
.include $ROOT/bench/include/fixture.inc

* PINS: WSTART 0, SLEN 12, MODE 01; WLEN from the schedule below
Xpins ws0 ws1 ws2 ws3 ws4 ws5 ws6 ws7 nc0 nc1 nc2 nc3 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 m0 m1 vdd 0
+ pin_code wstart=0 wlen=12 slen=12 mode=1

* WINDOW SCHEDULE
* each level is held for five frames: one to settle, then one at each window length; a new WLEN
* is set in mid-frame and taken at the next wrap
Vwl0 dwl0 0 pwl(0 0
+ 46.25n 0 46.29n {vdd}
+ 106.25n {vdd} 106.29n 0
+ 166.25n 0 166.29n {vdd}
+ 226.25n {vdd} 226.29n 0
+ 346.25n 0 346.29n {vdd}
+ 406.25n {vdd} 406.29n 0
+ 466.25n 0 466.29n {vdd}
+ 526.25n {vdd} 526.29n 0
+ 646.25n 0 646.29n {vdd}
+ 706.25n {vdd} 706.29n 0
+ 766.25n 0 766.29n {vdd}
+ 826.25n {vdd} 826.29n 0
+ 946.25n 0 946.29n {vdd}
+ 1006.25n {vdd} 1006.29n 0
+ 1066.25n 0 1066.29n {vdd}
+ 1126.25n {vdd} 1126.29n 0
+ 1246.25n 0 1246.29n {vdd}
+ 1306.25n {vdd} 1306.29n 0
+ 1366.25n 0 1366.29n {vdd}
+ 1426.25n {vdd} 1426.29n 0
+ 1546.25n 0 1546.29n {vdd}
+ 1606.25n {vdd} 1606.29n 0
+ 1666.25n 0 1666.29n {vdd}
+ 1726.25n {vdd} 1726.29n 0
+ 1846.25n 0 1846.29n {vdd}
+ 1906.25n {vdd} 1906.29n 0
+ 1966.25n 0 1966.29n {vdd}
+ 2026.25n {vdd} 2026.29n 0
+ 2146.25n 0 2146.29n {vdd}
+ 2206.25n {vdd} 2206.29n 0
+ 2266.25n 0 2266.29n {vdd}
+ 2326.25n {vdd} 2326.29n 0)
Rwl0 dwl0 wl0 1k
Vwl1 dwl1 0 pwl(0 0
+ 46.25n 0 46.29n {vdd}
+ 166.25n {vdd} 166.29n 0
+ 346.25n 0 346.29n {vdd}
+ 466.25n {vdd} 466.29n 0
+ 646.25n 0 646.29n {vdd}
+ 766.25n {vdd} 766.29n 0
+ 946.25n 0 946.29n {vdd}
+ 1066.25n {vdd} 1066.29n 0
+ 1246.25n 0 1246.29n {vdd}
+ 1366.25n {vdd} 1366.29n 0
+ 1546.25n 0 1546.29n {vdd}
+ 1666.25n {vdd} 1666.29n 0
+ 1846.25n 0 1846.29n {vdd}
+ 1966.25n {vdd} 1966.29n 0
+ 2146.25n 0 2146.29n {vdd}
+ 2266.25n {vdd} 2266.29n 0)
Rwl1 dwl1 wl1 1k
Vwl2 dwl2 0 pwl(0 {1*vdd}
+ 46.25n {vdd} 46.29n 0
+ 106.25n 0 106.29n {vdd}
+ 166.25n {vdd} 166.29n 0
+ 226.25n 0 226.29n {vdd}
+ 346.25n {vdd} 346.29n 0
+ 406.25n 0 406.29n {vdd}
+ 466.25n {vdd} 466.29n 0
+ 526.25n 0 526.29n {vdd}
+ 646.25n {vdd} 646.29n 0
+ 706.25n 0 706.29n {vdd}
+ 766.25n {vdd} 766.29n 0
+ 826.25n 0 826.29n {vdd}
+ 946.25n {vdd} 946.29n 0
+ 1006.25n 0 1006.29n {vdd}
+ 1066.25n {vdd} 1066.29n 0
+ 1126.25n 0 1126.29n {vdd}
+ 1246.25n {vdd} 1246.29n 0
+ 1306.25n 0 1306.29n {vdd}
+ 1366.25n {vdd} 1366.29n 0
+ 1426.25n 0 1426.29n {vdd}
+ 1546.25n {vdd} 1546.29n 0
+ 1606.25n 0 1606.29n {vdd}
+ 1666.25n {vdd} 1666.29n 0
+ 1726.25n 0 1726.29n {vdd}
+ 1846.25n {vdd} 1846.29n 0
+ 1906.25n 0 1906.29n {vdd}
+ 1966.25n {vdd} 1966.29n 0
+ 2026.25n 0 2026.29n {vdd}
+ 2146.25n {vdd} 2146.29n 0
+ 2206.25n 0 2206.29n {vdd}
+ 2266.25n {vdd} 2266.29n 0
+ 2326.25n 0 2326.29n {vdd})
Rwl2 dwl2 wl2 1k
Vwl3 dwl3 0 pwl(0 {1*vdd}
+ 46.25n {vdd} 46.29n 0
+ 166.25n 0 166.29n {vdd}
+ 346.25n {vdd} 346.29n 0
+ 466.25n 0 466.29n {vdd}
+ 646.25n {vdd} 646.29n 0
+ 766.25n 0 766.29n {vdd}
+ 946.25n {vdd} 946.29n 0
+ 1066.25n 0 1066.29n {vdd}
+ 1246.25n {vdd} 1246.29n 0
+ 1366.25n 0 1366.29n {vdd}
+ 1546.25n {vdd} 1546.29n 0
+ 1666.25n 0 1666.29n {vdd}
+ 1846.25n {vdd} 1846.29n 0
+ 1966.25n 0 1966.29n {vdd}
+ 2146.25n {vdd} 2146.29n 0
+ 2266.25n 0 2266.29n {vdd})
Rwl3 dwl3 wl3 1k

* LEVEL SCHEDULE
* differential DC input, stepped 1 ns into the settling frame of each level
Vdin din 0 pwl(0 0
+ 317.25n 0.0 317.35n 0.02529
+ 617.25n 0.02529 617.35n 0.05057
+ 917.25n 0.05057 917.35n 0.07586
+ 1217.25n 0.07586 1217.35n 0.10114
+ 1517.25n 0.10114 1517.35n 0.12643
+ 1817.25n 0.12643 1817.35n 0.15171
+ 2117.25n 0.15171 2117.35n 0.177)

* TESTER
* the meter reads X at TP with TP and TN open, then TP and TN are driven at that reading plus and minus half the input
.model tester_switch sw vt=0.6 vh=0.05 ron=1 roff=1e12
Vphase phase 0 pwl(0 {vdd} 12n {vdd} 12.04n 0)
Vdrive drive 0 pwl(0 0 12.1n 0 12.14n {vdd})
Eread read 0 tp 0 1
Ssample read held phase 0 tester_switch
Chold held 0 10p
Etp tpd 0 vol='v(held)+0.5*v(din)'
Etn tnd 0 vol='v(held)-0.5*v(din)'
Stp tpd tps drive 0 tester_switch
Stn tnd tns drive 0 tester_switch
Rtp tps tp 1k
Rtn tns tn 1k

* RF INPUT AT REST
Rsp rfp 0 100
Rsn rfn 0 100

.control
set num_threads=1
option method=gear
save outap outan outbp outbn wa wb tp held
tran 100p 2445n

* CLOSE TIMES OF THE MEASURED FRAMES
* frame 5L + 1 + j of level L runs at the window length 3(j + 1); frame 0 runs at 12
meas tran ta0 when v(wa)=0.6 fall=1
let k = vector(32)
let level = floor(k/4)
let j = k - 4*level
let wlen = 3*(j+1)
let frame = 5*level + 1 + j
let ta = ta0 + 60e-9*frame + (wlen-12)*2.5e-9
let tb = ta + 30e-9
let vin = 0.177*level/7
let twin = wlen*2.5e-9
meas tran x_read find v(held) at=20n
let x_read_mv = x_read*1000
echo "x_read_mv = $&x_read_mv"
set wr_singlescale
set wr_vecnames
wrdata test_inl.txt outap outan outbp outbn wa wb
shell PYTHONPATH=$ROOT python3 -m measure inl test_inl.txt --p outap outbp --n outan outbn --close $&ta --close $&tb --input $&vin --window $&twin --name inl_mv
.endc

.include $ROOT/bench/include/margins.inc
.end
