* HEADROOM MARGINS
* Vds - Vdsat of the Gm input pair, cascodes and loads and the buffer sinks, and Vdsat - Vds of the
* squarer's triode quad, least over the run after the first window opens.
* Each is read from a probe transistor of the same size (probes.inc), because a drawn block's
* extracted netlist names its devices by finger and may swap drain and source.
.include $ROOT/bench/include/probes.inc

* GM CELL AND BUFFERS
Xmp xch.sqp xch.sqn xch.gd1 xch.gd2 xch.xgm.s1 xch.xgm.s2 xch.gp xch.gn xch.vcn xch.vcp xch.xgm.u1 xch.xgm.u2
+ xch.vbp xch.vbn outap outan outbp outbn vdd margin_probes

* SQUARER TRIODE QUAD
Xptr0 xch.xsq.s1 xch.xsq.gp 0 margin_nprobe w=6u l=0.13u ng=2
Xptr1 xch.xsq.s2 xch.xsq.gp 0 margin_nprobe w=6u l=0.13u ng=2
Xptr2 xch.xsq.s3 xch.xsq.gn 0 margin_nprobe w=6u l=0.13u ng=2
Xptr3 xch.xsq.s4 xch.xsq.gn 0 margin_nprobe w=6u l=0.13u ng=2

.save @n.xmp.xpin0.xm.nsg13_lv_nmos[vds] @n.xmp.xpin0.xm.nsg13_lv_nmos[vdss] @n.xmp.xpin1.xm.nsg13_lv_nmos[vds] @n.xmp.xpin1.xm.nsg13_lv_nmos[vdss]
.save @n.xmp.xpnc0.xm.nsg13_lv_nmos[vds] @n.xmp.xpnc0.xm.nsg13_lv_nmos[vdss] @n.xmp.xpnc1.xm.nsg13_lv_nmos[vds] @n.xmp.xpnc1.xm.nsg13_lv_nmos[vdss]
.save @n.xmp.xppc0.xm.nsg13_lv_pmos[vds] @n.xmp.xppc0.xm.nsg13_lv_pmos[vdss] @n.xmp.xppc1.xm.nsg13_lv_pmos[vds] @n.xmp.xppc1.xm.nsg13_lv_pmos[vdss]
.save @n.xmp.xpld0.xm.nsg13_lv_pmos[vds] @n.xmp.xpld0.xm.nsg13_lv_pmos[vdss] @n.xmp.xpld1.xm.nsg13_lv_pmos[vds] @n.xmp.xpld1.xm.nsg13_lv_pmos[vdss]
.save @n.xmp.xpsk0.xm.nsg13_lv_nmos[vds] @n.xmp.xpsk0.xm.nsg13_lv_nmos[vdss] @n.xmp.xpsk1.xm.nsg13_lv_nmos[vds] @n.xmp.xpsk1.xm.nsg13_lv_nmos[vdss]
.save @n.xmp.xpsk2.xm.nsg13_lv_nmos[vds] @n.xmp.xpsk2.xm.nsg13_lv_nmos[vdss] @n.xmp.xpsk3.xm.nsg13_lv_nmos[vds] @n.xmp.xpsk3.xm.nsg13_lv_nmos[vdss]
.save @n.xptr0.xm.nsg13_lv_nmos[vds] @n.xptr0.xm.nsg13_lv_nmos[vdss] @n.xptr1.xm.nsg13_lv_nmos[vds] @n.xptr1.xm.nsg13_lv_nmos[vdss]
.save @n.xptr2.xm.nsg13_lv_nmos[vds] @n.xptr2.xm.nsg13_lv_nmos[vdss] @n.xptr3.xm.nsg13_lv_nmos[vds] @n.xptr3.xm.nsg13_lv_nmos[vdss]
.control
let m_input0v = (@n.xmp.xpin0.xm.nsg13_lv_nmos[vds] - @n.xmp.xpin0.xm.nsg13_lv_nmos[vdss])*1000
meas tran m_input0 min m_input0v from=20n
let m_input1v = (@n.xmp.xpin1.xm.nsg13_lv_nmos[vds] - @n.xmp.xpin1.xm.nsg13_lv_nmos[vdss])*1000
meas tran m_input1 min m_input1v from=20n
let margin_input = m_input0
if m_input1 < margin_input
  let margin_input = m_input1
end
echo "margin_input_mv = $&margin_input"
let m_ncascode0v = (@n.xmp.xpnc0.xm.nsg13_lv_nmos[vds] - @n.xmp.xpnc0.xm.nsg13_lv_nmos[vdss])*1000
meas tran m_ncascode0 min m_ncascode0v from=20n
let m_ncascode1v = (@n.xmp.xpnc1.xm.nsg13_lv_nmos[vds] - @n.xmp.xpnc1.xm.nsg13_lv_nmos[vdss])*1000
meas tran m_ncascode1 min m_ncascode1v from=20n
let margin_ncascode = m_ncascode0
if m_ncascode1 < margin_ncascode
  let margin_ncascode = m_ncascode1
end
echo "margin_ncascode_mv = $&margin_ncascode"
let m_pcascode0v = (abs(@n.xmp.xppc0.xm.nsg13_lv_pmos[vds]) - @n.xmp.xppc0.xm.nsg13_lv_pmos[vdss])*1000
meas tran m_pcascode0 min m_pcascode0v from=20n
let m_pcascode1v = (abs(@n.xmp.xppc1.xm.nsg13_lv_pmos[vds]) - @n.xmp.xppc1.xm.nsg13_lv_pmos[vdss])*1000
meas tran m_pcascode1 min m_pcascode1v from=20n
let margin_pcascode = m_pcascode0
if m_pcascode1 < margin_pcascode
  let margin_pcascode = m_pcascode1
end
echo "margin_pcascode_mv = $&margin_pcascode"
let m_load0v = (abs(@n.xmp.xpld0.xm.nsg13_lv_pmos[vds]) - @n.xmp.xpld0.xm.nsg13_lv_pmos[vdss])*1000
meas tran m_load0 min m_load0v from=20n
let m_load1v = (abs(@n.xmp.xpld1.xm.nsg13_lv_pmos[vds]) - @n.xmp.xpld1.xm.nsg13_lv_pmos[vdss])*1000
meas tran m_load1 min m_load1v from=20n
let margin_load = m_load0
if m_load1 < margin_load
  let margin_load = m_load1
end
echo "margin_load_mv = $&margin_load"
let m_sink0v = (@n.xmp.xpsk0.xm.nsg13_lv_nmos[vds] - @n.xmp.xpsk0.xm.nsg13_lv_nmos[vdss])*1000
meas tran m_sink0 min m_sink0v from=20n
let m_sink1v = (@n.xmp.xpsk1.xm.nsg13_lv_nmos[vds] - @n.xmp.xpsk1.xm.nsg13_lv_nmos[vdss])*1000
meas tran m_sink1 min m_sink1v from=20n
let m_sink2v = (@n.xmp.xpsk2.xm.nsg13_lv_nmos[vds] - @n.xmp.xpsk2.xm.nsg13_lv_nmos[vdss])*1000
meas tran m_sink2 min m_sink2v from=20n
let m_sink3v = (@n.xmp.xpsk3.xm.nsg13_lv_nmos[vds] - @n.xmp.xpsk3.xm.nsg13_lv_nmos[vdss])*1000
meas tran m_sink3 min m_sink3v from=20n
let margin_sink = m_sink0
if m_sink1 < margin_sink
  let margin_sink = m_sink1
end
if m_sink2 < margin_sink
  let margin_sink = m_sink2
end
if m_sink3 < margin_sink
  let margin_sink = m_sink3
end
echo "margin_sink_mv = $&margin_sink"
let m_triode0v = (@n.xptr0.xm.nsg13_lv_nmos[vdss] - @n.xptr0.xm.nsg13_lv_nmos[vds])*1000
meas tran m_triode0 min m_triode0v from=20n
let m_triode1v = (@n.xptr1.xm.nsg13_lv_nmos[vdss] - @n.xptr1.xm.nsg13_lv_nmos[vds])*1000
meas tran m_triode1 min m_triode1v from=20n
let m_triode2v = (@n.xptr2.xm.nsg13_lv_nmos[vdss] - @n.xptr2.xm.nsg13_lv_nmos[vds])*1000
meas tran m_triode2 min m_triode2v from=20n
let m_triode3v = (@n.xptr3.xm.nsg13_lv_nmos[vdss] - @n.xptr3.xm.nsg13_lv_nmos[vds])*1000
meas tran m_triode3 min m_triode3v from=20n
let margin_triode = m_triode0
if m_triode1 < margin_triode
  let margin_triode = m_triode1
end
if m_triode2 < margin_triode
  let margin_triode = m_triode2
end
if m_triode3 < margin_triode
  let margin_triode = m_triode3
end
echo "margin_triode_mv = $&margin_triode"
.endc
