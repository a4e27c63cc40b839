* PROBE TRANSISTORS
* A copy of a device whose terminals follow the circuit's nodes through voltage-controlled sources,
* so its Vds and Vdsat are those of the device, whether the block is a schematic or extracted. The
* probes load nothing.
.subckt margin_nprobe d g s w=1u l=0.13u ng=1
Ed dc 0 d 0 1
Eg gc 0 g 0 1
Es sc 0 s 0 1
XM dc gc sc 0 sg13_lv_nmos w={w} l={l} ng={ng}
.ends margin_nprobe
.subckt margin_pprobe d g s b w=1u l=0.13u ng=1
Ed dc 0 d 0 1
Eg gc 0 g 0 1
Es sc 0 s 0 1
Eb bc 0 b 0 1
XM dc gc sc bc sg13_lv_pmos w={w} l={l} ng={ng}
.ends margin_pprobe

* GM CELL AND BUFFER PROBES
* at the sizes of circuit/gm_cell.spice and circuit/sf_buffer.spice, for every bench that prints margins
.subckt margin_probes inp inn gd1 gd2 s1 s2 gp gn vcn vcp u1 u2 vbp vbn oap oan obp obn vdd
Xpin0 gd1 inp s1 margin_nprobe w=10u l=0.13u ng=2
Xpin1 gd2 inn s2 margin_nprobe w=10u l=0.13u ng=2
Xpnc0 gn vcn gd1 margin_nprobe w=60u l=0.3u ng=6
Xpnc1 gp vcn gd2 margin_nprobe w=60u l=0.3u ng=6
Xppc0 gn vcp u1 vdd margin_pprobe w=120u l=0.3u ng=12
Xppc1 gp vcp u2 vdd margin_pprobe w=120u l=0.3u ng=12
Xpld0 u1 vbp vdd vdd margin_pprobe w=450u l=1.67u ng=45
Xpld1 u2 vbp vdd vdd margin_pprobe w=450u l=1.67u ng=45
Xpsk0 oap vbn 0 margin_nprobe w=120u l=2u ng=12
Xpsk1 oan vbn 0 margin_nprobe w=120u l=2u ng=12
Xpsk2 obp vbn 0 margin_nprobe w=120u l=2u ng=12
Xpsk3 obn vbn 0 margin_nprobe w=120u l=2u ng=12
.ends margin_probes
