* HEADROOM MARGINS
* Vds - Vdsat of the Gm input pair, cascodes and loads and the buffer sinks, and Vdsat - Vds of the
* squarer's triode quad, least over the run after the first window opens
.save @n.xch.xgm.xm1a.nsg13_lv_nmos[vds] @n.xch.xgm.xm1a.nsg13_lv_nmos[vdss] @n.xch.xgm.xm2a.nsg13_lv_nmos[vds] @n.xch.xgm.xm2a.nsg13_lv_nmos[vdss]
.save @n.xch.xgm.xm6.nsg13_lv_nmos[vds] @n.xch.xgm.xm6.nsg13_lv_nmos[vdss] @n.xch.xgm.xm7.nsg13_lv_nmos[vds] @n.xch.xgm.xm7.nsg13_lv_nmos[vdss]
.save @n.xch.xgm.xm8.nsg13_lv_pmos[vds] @n.xch.xgm.xm8.nsg13_lv_pmos[vdss] @n.xch.xgm.xm9.nsg13_lv_pmos[vds] @n.xch.xgm.xm9.nsg13_lv_pmos[vdss]
.save @n.xch.xgm.xm10.nsg13_lv_pmos[vds] @n.xch.xgm.xm10.nsg13_lv_pmos[vdss] @n.xch.xgm.xm11.nsg13_lv_pmos[vds] @n.xch.xgm.xm11.nsg13_lv_pmos[vdss]
.save @n.xch.xba.xm3.nsg13_lv_nmos[vds] @n.xch.xba.xm3.nsg13_lv_nmos[vdss] @n.xch.xba.xm4.nsg13_lv_nmos[vds] @n.xch.xba.xm4.nsg13_lv_nmos[vdss]
.save @n.xch.xbb.xm3.nsg13_lv_nmos[vds] @n.xch.xbb.xm3.nsg13_lv_nmos[vdss] @n.xch.xbb.xm4.nsg13_lv_nmos[vds] @n.xch.xbb.xm4.nsg13_lv_nmos[vdss]
.save @n.xch.xsq.xm1a.nsg13_lv_nmos[vds] @n.xch.xsq.xm1a.nsg13_lv_nmos[vdss] @n.xch.xsq.xm1b.nsg13_lv_nmos[vds] @n.xch.xsq.xm1b.nsg13_lv_nmos[vdss]
.save @n.xch.xsq.xm2a.nsg13_lv_nmos[vds] @n.xch.xsq.xm2a.nsg13_lv_nmos[vdss] @n.xch.xsq.xm2b.nsg13_lv_nmos[vds] @n.xch.xsq.xm2b.nsg13_lv_nmos[vdss]
.save @n.xch.xsq.xm3a.nsg13_lv_nmos[vds] @n.xch.xsq.xm3a.nsg13_lv_nmos[vdss] @n.xch.xsq.xm3b.nsg13_lv_nmos[vds] @n.xch.xsq.xm3b.nsg13_lv_nmos[vdss]
.save @n.xch.xsq.xm4a.nsg13_lv_nmos[vds] @n.xch.xsq.xm4a.nsg13_lv_nmos[vdss] @n.xch.xsq.xm4b.nsg13_lv_nmos[vds] @n.xch.xsq.xm4b.nsg13_lv_nmos[vdss]
.control
let m_input0v = (@n.xch.xgm.xm1a.nsg13_lv_nmos[vds] - @n.xch.xgm.xm1a.nsg13_lv_nmos[vdss])*1000
meas tran m_input0 min m_input0v from=20n
let m_input1v = (@n.xch.xgm.xm2a.nsg13_lv_nmos[vds] - @n.xch.xgm.xm2a.nsg13_lv_nmos[vdss])*1000
meas tran m_input1 min m_input1v from=20n
let margin_input = m_input0
if m_input1 < margin_input
  let margin_input = m_input1
end
echo "margin_input_mv = $&margin_input"
let m_ncascode0v = (@n.xch.xgm.xm6.nsg13_lv_nmos[vds] - @n.xch.xgm.xm6.nsg13_lv_nmos[vdss])*1000
meas tran m_ncascode0 min m_ncascode0v from=20n
let m_ncascode1v = (@n.xch.xgm.xm7.nsg13_lv_nmos[vds] - @n.xch.xgm.xm7.nsg13_lv_nmos[vdss])*1000
meas tran m_ncascode1 min m_ncascode1v from=20n
let margin_ncascode = m_ncascode0
if m_ncascode1 < margin_ncascode
  let margin_ncascode = m_ncascode1
end
echo "margin_ncascode_mv = $&margin_ncascode"
let m_pcascode0v = (abs(@n.xch.xgm.xm8.nsg13_lv_pmos[vds]) - @n.xch.xgm.xm8.nsg13_lv_pmos[vdss])*1000
meas tran m_pcascode0 min m_pcascode0v from=20n
let m_pcascode1v = (abs(@n.xch.xgm.xm9.nsg13_lv_pmos[vds]) - @n.xch.xgm.xm9.nsg13_lv_pmos[vdss])*1000
meas tran m_pcascode1 min m_pcascode1v from=20n
let margin_pcascode = m_pcascode0
if m_pcascode1 < margin_pcascode
  let margin_pcascode = m_pcascode1
end
echo "margin_pcascode_mv = $&margin_pcascode"
let m_load0v = (abs(@n.xch.xgm.xm10.nsg13_lv_pmos[vds]) - @n.xch.xgm.xm10.nsg13_lv_pmos[vdss])*1000
meas tran m_load0 min m_load0v from=20n
let m_load1v = (abs(@n.xch.xgm.xm11.nsg13_lv_pmos[vds]) - @n.xch.xgm.xm11.nsg13_lv_pmos[vdss])*1000
meas tran m_load1 min m_load1v from=20n
let margin_load = m_load0
if m_load1 < margin_load
  let margin_load = m_load1
end
echo "margin_load_mv = $&margin_load"
let m_sink0v = (@n.xch.xba.xm3.nsg13_lv_nmos[vds] - @n.xch.xba.xm3.nsg13_lv_nmos[vdss])*1000
meas tran m_sink0 min m_sink0v from=20n
let m_sink1v = (@n.xch.xba.xm4.nsg13_lv_nmos[vds] - @n.xch.xba.xm4.nsg13_lv_nmos[vdss])*1000
meas tran m_sink1 min m_sink1v from=20n
let m_sink2v = (@n.xch.xbb.xm3.nsg13_lv_nmos[vds] - @n.xch.xbb.xm3.nsg13_lv_nmos[vdss])*1000
meas tran m_sink2 min m_sink2v from=20n
let m_sink3v = (@n.xch.xbb.xm4.nsg13_lv_nmos[vds] - @n.xch.xbb.xm4.nsg13_lv_nmos[vdss])*1000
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
let m_triode0v = (@n.xch.xsq.xm1a.nsg13_lv_nmos[vdss] - @n.xch.xsq.xm1a.nsg13_lv_nmos[vds])*1000
meas tran m_triode0 min m_triode0v from=20n
let m_triode1v = (@n.xch.xsq.xm1b.nsg13_lv_nmos[vdss] - @n.xch.xsq.xm1b.nsg13_lv_nmos[vds])*1000
meas tran m_triode1 min m_triode1v from=20n
let m_triode2v = (@n.xch.xsq.xm2a.nsg13_lv_nmos[vdss] - @n.xch.xsq.xm2a.nsg13_lv_nmos[vds])*1000
meas tran m_triode2 min m_triode2v from=20n
let m_triode3v = (@n.xch.xsq.xm2b.nsg13_lv_nmos[vdss] - @n.xch.xsq.xm2b.nsg13_lv_nmos[vds])*1000
meas tran m_triode3 min m_triode3v from=20n
let m_triode4v = (@n.xch.xsq.xm3a.nsg13_lv_nmos[vdss] - @n.xch.xsq.xm3a.nsg13_lv_nmos[vds])*1000
meas tran m_triode4 min m_triode4v from=20n
let m_triode5v = (@n.xch.xsq.xm3b.nsg13_lv_nmos[vdss] - @n.xch.xsq.xm3b.nsg13_lv_nmos[vds])*1000
meas tran m_triode5 min m_triode5v from=20n
let m_triode6v = (@n.xch.xsq.xm4a.nsg13_lv_nmos[vdss] - @n.xch.xsq.xm4a.nsg13_lv_nmos[vds])*1000
meas tran m_triode6 min m_triode6v from=20n
let m_triode7v = (@n.xch.xsq.xm4b.nsg13_lv_nmos[vdss] - @n.xch.xsq.xm4b.nsg13_lv_nmos[vds])*1000
meas tran m_triode7 min m_triode7v from=20n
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
if m_triode4 < margin_triode
  let margin_triode = m_triode4
end
if m_triode5 < margin_triode
  let margin_triode = m_triode5
end
if m_triode6 < margin_triode
  let margin_triode = m_triode6
end
if m_triode7 < margin_triode
  let margin_triode = m_triode7
end
echo "margin_triode_mv = $&margin_triode"
.endc
