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
