* HEADROOM MARGINS
* Vds - Vdsat of the Gm input pair, cascodes and loads and the buffer sinks, and Vdsat - Vds of the
* squarer's triode quad, least over the run after the first window opens.
* Each is read from a probe transistor of the same size (probes.inc), because a drawn block's
* extracted netlist names its devices by finger and may swap drain and source.
.include $ROOT/bench/include/probes.inc

* GM INPUT PAIR, CASCODES AND LOADS
Xpin0 xch.gd1 xch.sqp xch.xgm.s1 margin_nprobe w=10u l=0.13u ng=2
Xpin1 xch.gd2 xch.sqn xch.xgm.s2 margin_nprobe w=10u l=0.13u ng=2
Xpnc0 xch.gn xch.vcn xch.gd1 margin_nprobe w=60u l=0.3u ng=6
Xpnc1 xch.gp xch.vcn xch.gd2 margin_nprobe w=60u l=0.3u ng=6
Xppc0 xch.gn xch.vcp xch.xgm.u1 vdd margin_pprobe w=120u l=0.3u ng=12
Xppc1 xch.gp xch.vcp xch.xgm.u2 vdd margin_pprobe w=120u l=0.3u ng=12
Xpld0 xch.xgm.u1 xch.vbp vdd vdd margin_pprobe w=450u l=1.67u ng=45
Xpld1 xch.xgm.u2 xch.vbp vdd vdd margin_pprobe w=450u l=1.67u ng=45

* BUFFER SINKS
Xpsk0 outap xch.vbn 0 margin_nprobe w=120u l=2u ng=12
Xpsk1 outan xch.vbn 0 margin_nprobe w=120u l=2u ng=12
Xpsk2 outbp xch.vbn 0 margin_nprobe w=120u l=2u ng=12
Xpsk3 outbn xch.vbn 0 margin_nprobe w=120u l=2u ng=12

* SQUARER TRIODE QUAD
Xptr0 xch.xsq.s1 xch.xsq.gp 0 margin_nprobe w=6u l=0.13u ng=2
Xptr1 xch.xsq.s2 xch.xsq.gp 0 margin_nprobe w=6u l=0.13u ng=2
Xptr2 xch.xsq.s3 xch.xsq.gn 0 margin_nprobe w=6u l=0.13u ng=2
Xptr3 xch.xsq.s4 xch.xsq.gn 0 margin_nprobe w=6u l=0.13u ng=2

.save @n.xpin0.xm.nsg13_lv_nmos[vds] @n.xpin0.xm.nsg13_lv_nmos[vdss] @n.xpin1.xm.nsg13_lv_nmos[vds] @n.xpin1.xm.nsg13_lv_nmos[vdss]
.save @n.xpnc0.xm.nsg13_lv_nmos[vds] @n.xpnc0.xm.nsg13_lv_nmos[vdss] @n.xpnc1.xm.nsg13_lv_nmos[vds] @n.xpnc1.xm.nsg13_lv_nmos[vdss]
.save @n.xppc0.xm.nsg13_lv_pmos[vds] @n.xppc0.xm.nsg13_lv_pmos[vdss] @n.xppc1.xm.nsg13_lv_pmos[vds] @n.xppc1.xm.nsg13_lv_pmos[vdss]
.save @n.xpld0.xm.nsg13_lv_pmos[vds] @n.xpld0.xm.nsg13_lv_pmos[vdss] @n.xpld1.xm.nsg13_lv_pmos[vds] @n.xpld1.xm.nsg13_lv_pmos[vdss]
.save @n.xpsk0.xm.nsg13_lv_nmos[vds] @n.xpsk0.xm.nsg13_lv_nmos[vdss] @n.xpsk1.xm.nsg13_lv_nmos[vds] @n.xpsk1.xm.nsg13_lv_nmos[vdss]
.save @n.xpsk2.xm.nsg13_lv_nmos[vds] @n.xpsk2.xm.nsg13_lv_nmos[vdss] @n.xpsk3.xm.nsg13_lv_nmos[vds] @n.xpsk3.xm.nsg13_lv_nmos[vdss]
.save @n.xptr0.xm.nsg13_lv_nmos[vds] @n.xptr0.xm.nsg13_lv_nmos[vdss] @n.xptr1.xm.nsg13_lv_nmos[vds] @n.xptr1.xm.nsg13_lv_nmos[vdss]
.save @n.xptr2.xm.nsg13_lv_nmos[vds] @n.xptr2.xm.nsg13_lv_nmos[vdss] @n.xptr3.xm.nsg13_lv_nmos[vds] @n.xptr3.xm.nsg13_lv_nmos[vdss]
.control
let m_input0v = (@n.xpin0.xm.nsg13_lv_nmos[vds] - @n.xpin0.xm.nsg13_lv_nmos[vdss])*1000
meas tran m_input0 min m_input0v from=20n
let m_input1v = (@n.xpin1.xm.nsg13_lv_nmos[vds] - @n.xpin1.xm.nsg13_lv_nmos[vdss])*1000
meas tran m_input1 min m_input1v from=20n
let margin_input = m_input0
if m_input1 < margin_input
  let margin_input = m_input1
end
echo "margin_input_mv = $&margin_input"
let m_ncascode0v = (@n.xpnc0.xm.nsg13_lv_nmos[vds] - @n.xpnc0.xm.nsg13_lv_nmos[vdss])*1000
meas tran m_ncascode0 min m_ncascode0v from=20n
let m_ncascode1v = (@n.xpnc1.xm.nsg13_lv_nmos[vds] - @n.xpnc1.xm.nsg13_lv_nmos[vdss])*1000
meas tran m_ncascode1 min m_ncascode1v from=20n
let margin_ncascode = m_ncascode0
if m_ncascode1 < margin_ncascode
  let margin_ncascode = m_ncascode1
end
echo "margin_ncascode_mv = $&margin_ncascode"
let m_pcascode0v = (abs(@n.xppc0.xm.nsg13_lv_pmos[vds]) - @n.xppc0.xm.nsg13_lv_pmos[vdss])*1000
meas tran m_pcascode0 min m_pcascode0v from=20n
let m_pcascode1v = (abs(@n.xppc1.xm.nsg13_lv_pmos[vds]) - @n.xppc1.xm.nsg13_lv_pmos[vdss])*1000
meas tran m_pcascode1 min m_pcascode1v from=20n
let margin_pcascode = m_pcascode0
if m_pcascode1 < margin_pcascode
  let margin_pcascode = m_pcascode1
end
echo "margin_pcascode_mv = $&margin_pcascode"
let m_load0v = (abs(@n.xpld0.xm.nsg13_lv_pmos[vds]) - @n.xpld0.xm.nsg13_lv_pmos[vdss])*1000
meas tran m_load0 min m_load0v from=20n
let m_load1v = (abs(@n.xpld1.xm.nsg13_lv_pmos[vds]) - @n.xpld1.xm.nsg13_lv_pmos[vdss])*1000
meas tran m_load1 min m_load1v from=20n
let margin_load = m_load0
if m_load1 < margin_load
  let margin_load = m_load1
end
echo "margin_load_mv = $&margin_load"
let m_sink0v = (@n.xpsk0.xm.nsg13_lv_nmos[vds] - @n.xpsk0.xm.nsg13_lv_nmos[vdss])*1000
meas tran m_sink0 min m_sink0v from=20n
let m_sink1v = (@n.xpsk1.xm.nsg13_lv_nmos[vds] - @n.xpsk1.xm.nsg13_lv_nmos[vdss])*1000
meas tran m_sink1 min m_sink1v from=20n
let m_sink2v = (@n.xpsk2.xm.nsg13_lv_nmos[vds] - @n.xpsk2.xm.nsg13_lv_nmos[vdss])*1000
meas tran m_sink2 min m_sink2v from=20n
let m_sink3v = (@n.xpsk3.xm.nsg13_lv_nmos[vds] - @n.xpsk3.xm.nsg13_lv_nmos[vdss])*1000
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
