* squarer_law: the squarer alone on its own bias and Gm load, 4 GHz bursts of 50 and 250 mV
.include $ROOT/circuit/bias.spice
.include $ROOT/circuit/gm_cell.spice

.param fr=4e9

Xdut rfp rfn tp tn sqp sqn x vr vbn test testb vdd 0 squarer

* BIAS AND LOAD
* The Gm cell's outputs are held at VCMO, so its input pair sees the squarer outputs as in the
* channel while no capacitor pair integrates.
Xbias ibias vbn vtn vbp vcp vcn vr vcmo vdd 0 bias
Xgm sqp sqn gp gn vcmo vr vbn vdd 0 vtn vbp vcp vcn gp gn d1 d2 gm_cell
Vgp gp vcmo 0
Vgn gn vcmo 0
Vdd vdd 0 {vdd}
Ibias vdd ibias 20u

* NORMAL MODE
Vtest test 0 0
Vtestb testb 0 {vdd}

* RF SOURCE
* zero until 20 ns, 50 mV from 20 to 50 ns, zero again, 250 mV from 60 to 90 ns
Venv env 0 pwl(0 0 20n 0 20.1n 50m 50n 50m 50.1n 0 60n 0 60.1n 250m 90n 250m 90.1n 0)
Bsp sp 0 v=0.5*v(env)*sin(2*pi*fr*time)
Bsn sn 0 v=-0.5*v(env)*sin(2*pi*fr*time)
Rsp sp rfp 100
Rsn sn rfn 100

* OPERATING POINT
* the channel's starting point at ss
.nodeset v(x)=0.681 v(vr)=0.594 v(vcmo)=0.686 v(sqp)=0.598 v(sqn)=0.598
.nodeset v(vbp)=0.634 v(vcn)=0.689 v(vcp)=0.49 v(vtn)=0.293 v(xdut.pg)=0.498

.control
set num_threads=1
option method=gear
save sqp sqn
tran 10p 90n

* OUTPUT OF EACH LEVEL
* averaged over whole carrier periods from 10 ns into each burst, after the output pole and VR
* have settled
let vdiff = v(sqp) - v(sqn)
meas tran v0 avg vdiff from=10n to=20n
meas tran v50 avg vdiff from=30n to=50n
meas tran v250 avg vdiff from=70n to=90n

* ERROR AGAINST THE BEST-FIT SQUARE LAW
* k from the least-squares fit of log(V/A^2) over the two levels, so both miss it by the same ratio
let d50 = v50 - v0
let d250 = v250 - v0
let ratio = (d250 / 0.0625) / (d50 / 0.0025)
let high = sqrt(ratio) - 1
let low = 1 / sqrt(ratio) - 1
let square_law_error_pct = 100 * max(abs(high), abs(low))
let full_scale_mv = 1000 * d250
let zero_mv = 1000 * v0
print square_law_error_pct
print full_scale_mv
print zero_mv
.endc
.end
