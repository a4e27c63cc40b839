* Gm cell common-mode loop gain in each switch state
.include $ROOT/circuit/squarer.spice
.include $ROOT/circuit/gm_cell.spice
.include $ROOT/circuit/cap_pair.spice
.include $ROOT/circuit/sf_buffer.spice
.include $ROOT/circuit/bias.spice

* SWITCH STATE
* on_a: pair A integrating (window switch on, hold switch off)
* on_d: dump pair connected
* on_eq: equalizer on
* test_mode: squarer in test mode, TP and TN driven by the tester
* apart: 45 kohm across the Gm outputs, where the current of a full-scale input holds them about
* as far apart as at the end of its window (about 340 mV)
* full: 30 kohm across the Gm outputs, with the differential offset at the Gm inputs that holds
* them as far apart as a full-scale window leaves them at the corner
.param on_a=0 on_d=1 on_eq=0 test_mode=0 apart=0 full=0

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ibias vdd ibias 20u
Xbias ibias vbn vtn vbp vcp vcn vr vcmo vdd 0 bias

* SQUARER
* RF through 100 ohm a side, at rest except for the full-scale burst: 250 mV peak at 4 GHz for
* 30 ns. TP and TN are open except in test mode, where the tester drives them from 50 ohm at the X
* that it read in normal mode plus and minus half of 177 mV.
Xsq rfp rfn tp tn sqp sqn x vr vbn tst tstb vdd 0 squarer
Bsp sp 0 v=0.5*v(env)*sin(2*pi*4e9*time)
Bsn sn 0 v=-0.5*v(env)*sin(2*pi*4e9*time)
Venv env 0 pwl(0 0 0.1n 0 0.2n 0.25 30.1n 0.25 30.2n 0)
Rsp sp rfp 100
Rsn sn rfn 100
* differential offset between the squarer and the Gm inputs, zero except in the full-scale state;
* a positive value lowers inp and raises inn
Vofp sqp inp dc 0
Vofn inn sqn dc 0
Vtst tst 0 {test_mode*vdd}
Vtstb tstb 0 {(1-test_mode)*vdd}
Vtp tpd 0 dc 0.7
Vtn tnd 0 dc 0.7
Rtp tpd tp {50+(1-test_mode)*1e12}
Rtn tnd tn {50+(1-test_mode)*1e12}

* GM CELL, LOOP BROKEN AT THE SENSE GATES AND AT THE REFERENCE GATE
* The inductors close both paths at DC. The same test voltage goes into both sense gates, so only
* the common-mode loop is excited. The reference gate is held at AC ground because the dump pair
* also feeds the output common mode back into VCMO, and that path subtracts from the loop gain.
Xgm inp inn gp gn vcmo_gm vr vbn vdd 0 vtn vbp vcp vcn cmp cmn gd1 gd2 gm_cell
Lbp gp cmp 1G
Lbn gn cmn 1G
Cbp cmp inj 1G
Cbn cmn inj 1G
Vinj inj 0 dc 0 ac 1
Lbr vcmo vcmo_gm 1G
Cbr vcmo_gm 0 1G

* CAPACITOR PAIRS
* Pair B and the dump pair stay in reset, and pair A is in reset when its window is shut, so that
* every top plate has a DC path.
XA gp gn hap han vcmo wa wab ha hab ra rab vdd 0 cap_pair
XB gp gn hbp hbn vcmo 0 vdd vdd 0 vdd 0 vdd 0 cap_pair
XD gp gn hdp hdn vcmo wd wdb 0 vdd vdd 0 vdd 0 cap_pair
Vwa wa 0 {on_a*vdd}
Vwab wab 0 {(1-on_a)*vdd}
Vha ha 0 {(1-on_a)*vdd}
Vhab hab 0 {on_a*vdd}
Vra ra 0 {(1-on_a)*vdd}
Vrab rab 0 {on_a*vdd}
Vwd wd 0 {on_d*vdd}
Vwdb wdb 0 {(1-on_d)*vdd}

* GM OUTPUTS APART
* pass no common-mode current
Rapart gp gn {45k+(1-apart)*1e12}
Rfull gp gn {30k+(1-full)*1e12}

* ISOLATED WELLS
* Extraction gives no device for the isolbox under each CMFB follower, so the kit's own model of
* its junctions (the p-well to the deep n-well on vdd) stands in, at the drawn size, as in the Gm
* cell's gain bench
Xjf1 xgm.f1 vdd 0 isolbox l=6.5u w=14.1u
Xjf2 xgm.f2 vdd 0 isolbox l=6.5u w=14.1u
Xjfr xgm.fr vdd 0 isolbox l=6.5u w=14.1u

* EQUALIZER ACROSS THE GM OUTPUTS
XEQN gp eq gn 0 sg13_lv_nmos w=24u l=0.3u ng=4 as=5.22p ad=3.48p ps=37.74u pd=25.16u
XEQP gp eqb gn vdd sg13_lv_pmos w=48u l=0.3u ng=8 as=8.7p ad=6.96p ps=58.9u pd=47.12u
* and across the Gm cell's NMOS cascode sources, its ports gd1 and gd2, as the driver's equaliser has it
XEQDN gd1 eq gd2 0 sg13_lv_nmos w=8u l=0.13u ng=2 as=2.04p ad=1.52p ps=12.35u pd=8.76u
XEQDP gd1 eqb gd2 vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Veq eq 0 {on_eq*vdd}
Veqb eqb 0 {(1-on_eq)*vdd}

* BUFFERS AND ADC LOAD
Xbufa hap han oap oan 0 vbn vdd 0 sf_buffer
Xbufb hbp hbn obp obn 0 vbn vdd 0 sf_buffer
Coap oap 0 1p
Coan oan 0 1p
Cobp obp 0 1p
Cobn obn 0 1p

* HEADROOM PROBES
* copies of the devices that follow their nodes, so that a drawn Gm cell can be probed too
.include $ROOT/bench/include/probes.inc
Xmp inp inn gd1 gd2 xgm.s1 xgm.s2 gp gn vcn vcp xgm.u1 xgm.u2 vbp vbn oap oan obp obn vdd margin_probes

* The operating point starts from VCMO, and a shunt of 1 Tohm keeps the Newton iteration from
* failing at ss when the Gm outputs have no DC path.
.nodeset v(gp)=0.7 v(gn)=0.7
.options noopiter rshunt=1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* HEADROOM AT ZERO INPUT
* the tester's reading of X, with TP and TN open outside test mode
op
let tp_level = v(tp) + 0.0885
let tn_level = v(tp) - 0.0885
set tp_dc = "$&tp_level"
set tn_dc = "$&tn_level"
let in1 = (@n.xmp.xpin0.xm.nsg13_lv_nmos[vds] - @n.xmp.xpin0.xm.nsg13_lv_nmos[vdss])*1000
let in2 = (@n.xmp.xpin1.xm.nsg13_lv_nmos[vds] - @n.xmp.xpin1.xm.nsg13_lv_nmos[vdss])*1000
let nc1 = (@n.xmp.xpnc0.xm.nsg13_lv_nmos[vds] - @n.xmp.xpnc0.xm.nsg13_lv_nmos[vdss])*1000
let nc2 = (@n.xmp.xpnc1.xm.nsg13_lv_nmos[vds] - @n.xmp.xpnc1.xm.nsg13_lv_nmos[vdss])*1000
let pc1 = (abs(@n.xmp.xppc0.xm.nsg13_lv_pmos[vds]) - @n.xmp.xppc0.xm.nsg13_lv_pmos[vdss])*1000
let pc2 = (abs(@n.xmp.xppc1.xm.nsg13_lv_pmos[vds]) - @n.xmp.xppc1.xm.nsg13_lv_pmos[vdss])*1000
let ld1 = (abs(@n.xmp.xpld0.xm.nsg13_lv_pmos[vds]) - @n.xmp.xpld0.xm.nsg13_lv_pmos[vdss])*1000
let ld2 = (abs(@n.xmp.xpld1.xm.nsg13_lv_pmos[vds]) - @n.xmp.xpld1.xm.nsg13_lv_pmos[vdss])*1000
let sk1 = (@n.xmp.xpsk0.xm.nsg13_lv_nmos[vds] - @n.xmp.xpsk0.xm.nsg13_lv_nmos[vdss])*1000
let sk2 = (@n.xmp.xpsk1.xm.nsg13_lv_nmos[vds] - @n.xmp.xpsk1.xm.nsg13_lv_nmos[vdss])*1000
let sk3 = (@n.xmp.xpsk2.xm.nsg13_lv_nmos[vds] - @n.xmp.xpsk2.xm.nsg13_lv_nmos[vdss])*1000
let sk4 = (@n.xmp.xpsk3.xm.nsg13_lv_nmos[vds] - @n.xmp.xpsk3.xm.nsg13_lv_nmos[vdss])*1000
let input = in1
if in2 < input
  let input = in2
end
let ncascode = nc1
if nc2 < ncascode
  let ncascode = nc2
end
let pcascode = pc1
if pc2 < pcascode
  let pcascode = pc2
end
let load = ld1
if ld2 < load
  let load = ld2
end
let sink = sk1
if sk2 < sink
  let sink = sk2
end
if sk3 < sink
  let sink = sk3
end
if sk4 < sink
  let sink = sk4
end
echo "margin_input_mv = $&input"
echo "margin_ncascode_mv = $&ncascode"
echo "margin_pcascode_mv = $&pcascode"
echo "margin_load_mv = $&load"
echo "margin_sink_mv = $&sink"

* LOOP GAIN, DUMP PAIR
ac dec 40 10k 10g
let loop = (2*v(vcmo)-v(gp)-v(gn))/(2*v(inj))
wrdata cmfb_dump.txt loop

* EQUALIZER ON, AS IN THE GAP BETWEEN BACK-TO-BACK WINDOWS
alterparam on_eq=1
reset
ac dec 40 10k 10g
let loop = (2*v(vcmo)-v(gp)-v(gn))/(2*v(inj))
wrdata cmfb_equalizer.txt loop

* PAIR A INTEGRATING
alterparam on_eq=0
alterparam on_d=0
alterparam on_a=1
reset
ac dec 40 10k 10g
let loop = (2*v(vcmo)-v(gp)-v(gn))/(2*v(inj))
wrdata cmfb_pair_a.txt loop

* TEST MODE, 177 MV, DUMP PAIR
alterparam on_a=0
alterparam on_d=1
alterparam test_mode=1
reset
alter vtp dc = $tp_dc
alter vtn dc = $tn_dc
ac dec 40 10k 10g
let loop = (2*v(vcmo)-v(gp)-v(gn))/(2*v(inj))
wrdata cmfb_test_dump.txt loop

* TEST MODE, 177 MV, PAIR A AT THE END OF ITS WINDOW
alterparam on_d=0
alterparam on_a=1
alterparam apart=1
reset
alter vtp dc = $tp_dc
alter vtn dc = $tn_dc
op
let apart_mv = (v(gp)-v(gn))*1000
echo "test_outputs_apart_mv = $&apart_mv"
ac dec 40 10k 10g
let loop = (2*v(vcmo)-v(gp)-v(gn))/(2*v(inj))
wrdata cmfb_test_pair_a.txt loop

* PAIR A AT THE END OF A FULL-SCALE WINDOW
* The burst fills pair A's window from rest; the Gm outputs' separation at its end is the target.
alterparam test_mode=0
alterparam apart=0
reset
save gp gn
option method=gear
tran 5p 30.2n 0 5p
meas tran full_gp find v(gp) at=30.15n
meas tran full_gn find v(gn) at=30.15n
let full_apart = full_gp - full_gn
let full_apart_mv = full_apart*1000
set target = "$&full_apart"
echo "full_scale_apart_mv = $&full_apart_mv"
* The same separation held in DC: 30 kohm across the outputs, and an offset at the Gm inputs
* scaled twice by the separation that it gives
alterparam full=1
reset
set offset = "-0.02"
alter vofp dc = $offset
alter vofn dc = $offset
op
repeat 2
  let offset = $offset*$target/(v(gp)-v(gn))
  set offset = "$&offset"
  alter vofp dc = $offset
  alter vofn dc = $offset
  op
end
let state_apart_mv = (v(gp)-v(gn))*1000
let input_offset_mv = -2000*$offset
echo "full_state_apart_mv = $&state_apart_mv"
echo "full_input_offset_mv = $&input_offset_mv"
ac dec 40 10k 10g
let loop = (2*v(vcmo)-v(gp)-v(gn))/(2*v(inj))
wrdata cmfb_full_pair_a.txt loop

* PHASE MARGINS
shell PYTHONPATH=$ROOT python3 -m measure phase-margin cmfb_pair_a.txt --gain loop --name pm_pair_a_deg
shell PYTHONPATH=$ROOT python3 -m measure phase-margin cmfb_dump.txt --gain loop --name pm_dump_deg
shell PYTHONPATH=$ROOT python3 -m measure phase-margin cmfb_equalizer.txt --gain loop --name pm_equalizer_deg
shell PYTHONPATH=$ROOT python3 -m measure phase-margin cmfb_test_dump.txt --gain loop --name pm_test_dump_deg
shell PYTHONPATH=$ROOT python3 -m measure phase-margin cmfb_test_pair_a.txt --gain loop --name pm_test_pair_a_deg
shell PYTHONPATH=$ROOT python3 -m measure phase-margin cmfb_full_pair_a.txt --gain loop --name pm_full_pair_a_deg
shell PYTHONPATH=$ROOT python3 -m measure phase-margin cmfb_pair_a.txt cmfb_dump.txt cmfb_equalizer.txt cmfb_test_dump.txt cmfb_test_pair_a.txt cmfb_full_pair_a.txt --gain loop --name phase_margin_deg
.endc
.end
