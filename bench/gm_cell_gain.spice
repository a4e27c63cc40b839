* gm_cell_gain: differential charge of the Gm cell into a 1 pF pair load over a 30 ns window
.include $ROOT/circuit/bias.spice

.param dv=10m t0=10n

Vdd vdd 0 {vdd}
Ibias vdd ibias 20u
Xbias ibias vbn vtn vbp vcp vcn vr vcmo vdd 0 bias

* SQUARER OUTPUTS
* two cells see opposite input steps, so their difference holds only the odd part of the response;
* each input sits at VR through 400 ohm, as the squarer's load resistors hold it
Ecm cm 0 vr 0 1
Vap ap cm pwl(0 0 5n 0 5.1n {dv/2})
Van an cm pwl(0 0 5n 0 5.1n {-dv/2})
Vbp bp cm pwl(0 0 5n 0 5.1n {-dv/2})
Vbn bn cm pwl(0 0 5n 0 5.1n {dv/2})
Rap ap inap 400
Ran an inan 400
Rbp bp inbp 400
Rbn bn inbn 400

* CELLS, COMMON-MODE LOOP CLOSED
Xa inap inan oap oan vcmo vr vbn vdd 0 vtn vbp vcp vcn oap oan da1 da2 gm_cell
Xb inbp inbn obp obn vcmo vr vbn vdd 0 vtn vbp vcp vcn obp obn db1 db2 gm_cell

* ISOLATED WELLS
* Extraction gives no device for the isolbox under each CMFB follower, so the kit's own model of
* its junctions (the p-well to the deep n-well on vdd) stands in, at the drawn size
Xja1 xa.f1 vdd 0 isolbox l=6.5u w=14.1u
Xja2 xa.f2 vdd 0 isolbox l=6.5u w=14.1u
Xja3 xa.fr vdd 0 isolbox l=6.5u w=14.1u
Xjb1 xb.f1 vdd 0 isolbox l=6.5u w=14.1u
Xjb2 xb.f2 vdd 0 isolbox l=6.5u w=14.1u
Xjb3 xb.fr vdd 0 isolbox l=6.5u w=14.1u

* PAIR LOADS
* 1 pF a side, held at VCMO until the window opens at t0
Cap oap 0 1p
Can oan 0 1p
Cbp obp 0 1p
Cbn obn 0 1p
.model reset_switch sw vt=0.6 vh=0.05 ron=10 roff=1e12
Vrs rs 0 pwl(0 {vdd} {t0} {vdd} {t0+50p} 0)
Sap oap vcmo rs 0 reset_switch
San oan vcmo rs 0 reset_switch
Sbp obp vcmo rs 0 reset_switch
Sbn obn vcmo rs 0 reset_switch

.control
set num_threads=1
option method=gear
save oap oan obp obn vcmo
tran 10p 41n

* WINDOW CHARGE
let va = v(oap) - v(oan)
let vb = v(obp) - v(obn)
meas tran a0 find va at=10.1n
meas tran b0 find vb at=10.1n
meas tran a1 find va at=40.1n
meas tran b1 find vb at=40.1n
meas tran cm0 find v(vcmo) at=40.1n
meas tran cma find v(oap) at=40.1n
meas tran cmb find v(oan) at=40.1n
let gm_us = 1p * ((a1 - a0) - (b1 - b0)) / 2 / (10m * 30n) * 1e6
let cm_shift_mv = ((cma + cmb) / 2 - cm0) * 1000
print gm_us
print cm_shift_mv
.endc
.end
