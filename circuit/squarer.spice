.subckt squarer rfp rfn tp tn outp outn x vr vbn test testb vdd vss

* AC COUPLING
* 2.4 pF keeps A_in near 0.95 against about 130 fF of gate load per side
XCcp rfp gp cap_cmim w=40u l=40u
XCcn rfn gn cap_cmim w=40u l=40u

* GATE BIAS
* 6 kohm against 2.4 pF: 15 ns, slow against the 4 GHz carrier, settled inside the 30 ns symbol
XRbp gp cp vss rppd w=0.5u l=11u
XRbn gn cn vss rppd w=0.5u l=11u

* NORMAL MODE: COLD ENDS TO X
XMsxp cp testb x vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsxpp cp test x vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMsxn cn testb x vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsxnp cn test x vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* TEST MODE: COLD ENDS TO THE DIVIDER TAPS
XMstp cp test tapp vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMstpp cp testb tapp vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMstn cn test tapn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMstnp cn testb tapn vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* TEST DIVIDER
* tap = X + 0.9 (TP - X), the RF path's A_in |H_in| at 4 GHz, so 177 mV DC reads as a 250 mV burst
XR1p tp tapp vss rppd w=1u l=3.6u
XR2p tapp x vss rppd w=1u l=33u
XR1n tn tapn vss rppd w=1u l=3.6u
XR2n tapn x vss rppd w=1u l=33u

* TRIODE QUAD
* W 12 um per device for offset, as two instances of two 3 um fingers; L 0.13 um for bandwidth
* every matched or ratioed device uses the same finger width, because the kit's models move by up to 40% with it
XM1a s1 gp vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.4u pd=6.76u
XM1b s1 gp vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.4u pd=6.76u
XM2a s2 gp vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.4u pd=6.76u
XM2b s2 gp vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.4u pd=6.76u
XM3a s3 gn vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.4u pd=6.76u
XM3b s3 gn vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.4u pd=6.76u
XM4a s4 gn vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.4u pd=6.76u
XM4b s4 gn vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.4u pd=6.76u

* FOLLOWER QUAD
* outn carries the same-sign branches, whose current rises with x^2, so outp - outn is positive
* W/L about 300 keeps the follower overdrive small, so the triode Vds tracks the gate
XM5a outn gp s1 vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u
XM5b outn gp s1 vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u
XM6a outp gn s2 vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u
XM6b outp gn s2 vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u
XM7a outn gn s3 vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u
XM7b outn gn s3 vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u
XM8a outp gp s4 vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u
XM8b outp gp s4 vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u

* REPLICA BRANCH
* a quarter of one branch in the same fingers, diode-connected, so X gives the core the replica's current density
XMr1 sr x vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMr2 x x sr vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u

* LOAD CURRENT REFERENCE
* two copies of the bias diode: 40 uA
XMn0a pg vbn vss vss sg13_lv_nmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u
XMn0b pg vbn vss vss sg13_lv_nmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u
XMp0 pg pg vdd vdd sg13_lv_pmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u
XMpr x pg vdd vdd sg13_lv_pmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u

* PMOS LOADS
* 8 units each: two full branches, so the outputs sit at VR with no current in RL at zero input
XMl1a outp pg vdd vdd sg13_lv_pmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u
XMl1b outp pg vdd vdd sg13_lv_pmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u
XMl1c outp pg vdd vdd sg13_lv_pmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u
XMl1d outp pg vdd vdd sg13_lv_pmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u
XMl2a outn pg vdd vdd sg13_lv_pmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u
XMl2b outn pg vdd vdd sg13_lv_pmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u
XMl2c outn pg vdd vdd sg13_lv_pmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u
XMl2d outn pg vdd vdd sg13_lv_pmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u

* LOAD RESISTORS TO VR
* A quarter rppd, three quarters rsil: rsil's temperature coefficient gives RL about +2200 ppm/K, which
* offsets the triode quad's mobility, so full scale moves less from -40 C to 85 C.
XRLp outp rlp vss rppd w=8u l=2.87u
XRSp rlp vr vss rsil w=0.5u l=21u
XRLn outn rln vss rppd w=8u l=2.87u
XRSn rln vr vss rsil w=0.5u l=21u
.ends squarer
