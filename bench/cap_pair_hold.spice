* cap_pair_hold: one pair alone holds a full-scale charge for 27.5 ns while its Gm side swings the other way
Xdut gp gn op on vcmo w wb h hb r rb vdd 0 cap_pair

Vdd vdd 0 {vdd}
Vcm vcmo 0 0.70
* plates at VCMO +-0.17 V when the window closes at 5 ns, then the Gm side swings to the other
* extremes, so every off switch sees the most voltage
Vgp gp 0 pwl(0 0.87 5.2n 0.87 6.2n 0.53)
Vgn gn 0 pwl(0 0.53 5.2n 0.53 6.2n 0.87)
Vw w 0 pwl(0 {vdd} 5n {vdd} 5.05n 0)
Vwb wb 0 pwl(0 0 5n 0 5.05n {vdd})
Vr r 0 0
Vrb rb 0 {vdd}
Vh h 0 {vdd}
Vhb hb 0 0
* buffer gates (estimate of sf_buffer's follower gate)
Cop op 0 50f
Con on 0 50f

.control
set num_threads=1
option method=gear
save op on
tran 10p 36n

* HELD CHANGE
* from 1.5 ns after the window closes to 27.5 ns later, which only leakage moves
meas tran p0 find v(op) at=6.5n
meas tran n0 find v(on) at=6.5n
meas tran p1 find v(op) at=34n
meas tran n1 find v(on) at=34n
let held_mv = (p0 - n0) * 1000
let hold_leak_mv = abs((p1 - n1) - (p0 - n0)) * 1000
print held_mv
print hold_leak_mv
.endc
.end
