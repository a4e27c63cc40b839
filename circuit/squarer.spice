.subckt squarer rfp rfn tp tn outp outn x vr vbn test testb vdd vss

* AC COUPLING
* 2.4 pF keeps A_in near 0.95 against the gate load of each quad. The follower quad has its own
* capacitors, so that its gates can sit at Y, 0.2 V below the triode gates.
XCcp rfp gp cap_cmim w=40u l=40u
XCcn rfn gn cap_cmim w=40u l=40u
XCfp rfp hp cap_cmim w=40u l=40u
XCfn rfn hn cap_cmim w=40u l=40u

* GATE BIAS
* 6 kohm against 2.4 pF: 15 ns, slow against the 4 GHz carrier, settled inside the 30 ns symbol
XRbp gp cp vss rppd w=0.5u l=11u
XRbn gn cn vss rppd w=0.5u l=11u
XRfp hp chp vss rppd w=0.5u l=11u
XRfn hn chn vss rppd w=0.5u l=11u

* NORMAL MODE: COLD ENDS TO X
XMsxp cp testb x vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsxpp cp test x vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMsxn cn testb x vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsxnp cn test x vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMsyp chp testb y vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsypp chp test y vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMsyn chn testb y vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsynp chn test y vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* TEST MODE: COLD ENDS TO THE DIVIDER TAPS
* the follower quad takes its own taps, 0.2 V below the triode taps, as Y is below X
XMstp cp test tapp vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMstpp cp testb tapp vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMstn cn test tapn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMstnp cn testb tapn vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMsfp chp test tapfp vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsfpp chp testb tapfp vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMsfn chn test tapfn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsfnp chn testb tapfn vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* TEST DIVIDER
* tap = X + 0.9 (TP - X), the RF path's A_in |H_in| at 4 GHz
* 4 um wide, so that what is left of the shift current moves the taps by under 1 mV
XR1p tp tapp vss rppd w=4u l=3.6u
XR2p tapp x vss rppd w=4u l=33u
XR1n tn tapn vss rppd w=4u l=3.6u
XR2n tapn x vss rppd w=4u l=33u

* FOLLOWER TAP SHIFT
* A copy of Y's network, on in test mode only. The PMOS returns the sink's current to the tap, so
* only the difference of the two (3 uA at ss) reaches the divider and the tester, and none reaches
* TP while the tester reads X outside test mode. The sinks are switched at their common source,
* because a drain switch has too little drive at ss and a gate switch left 0.4 uA of leakage at ff.
XRhp tapp tapfp vss rppd w=0.5u l=16.9u
XRhn tapn tapfn vss rppd w=0.5u l=16.9u
XMhp tapfp vbn hs vss sg13_lv_nmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u
XMhn tapfn vbn hs vss sg13_lv_nmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u
XMhs hs test vss vss sg13_lv_nmos w=80u l=0.13u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u
XMgp tapp gg vdd vdd sg13_lv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMgn tapn gg vdd vdd sg13_lv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMgs gg test pr vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMgo gg test vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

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
* 32 um a branch: the deep triode leaves the followers' Cgs hardly bootstrapped, so at 40 um the
* input node's 3 to 5 GHz droop used up the flatness row at ss
XM5a outn hp s1 vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=27.7u pd=18.3u
XM5b outn hp s1 vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=27.7u pd=18.3u
XM6a outp hn s2 vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=27.7u pd=18.3u
XM6b outp hn s2 vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=27.7u pd=18.3u
XM7a outn hn s3 vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=27.7u pd=18.3u
XM7b outn hn s3 vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=27.7u pd=18.3u
XM8a outp hp s4 vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=27.7u pd=18.3u
XM8b outp hp s4 vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=27.7u pd=18.3u

* REPLICA BRANCH
* a quarter of one branch in the same fingers, with its follower's gate at Y, so X gives the core the
* replica's current density
XMr1 sr x vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMr2 x y sr vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.8u

* FOLLOWER BIAS
* Y is X less 20 uA through 10 kohm. With the followers' gates 0.2 V below the triode gates the quad
* runs at more overdrive and a lower Vds, which improves square law, offset and triode margin
* together. The squarer's own 4 GHz runs kept the square-law error under 8% from 0.15 to 0.3 V of
* shift. Y is the follower gates' cold end, so it is kept stiff: 10 kohm and 0.6 pF.
* A PMOS at L 2 um returns the current to X, so that the replica keeps its 40 uA.
XRy x y vss rppd w=0.5u l=16.9u
XMy y vbn vss vss sg13_lv_nmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u
XMyr pr vbn vss vss sg13_lv_nmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u
XMyd pr pr vdd vdd sg13_lv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMyx x pr vdd vdd sg13_lv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XCy y vss cap_cmim w=20u l=20u

* LOAD CURRENT REFERENCE
* two copies of the bias diode: 40 uA
XMn0a pg vbn vss vss sg13_lv_nmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u
XMn0b pg vbn vss vss sg13_lv_nmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u
XMp0 pg pg vdd vdd sg13_lv_pmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u
XMpr x pg vdd vdd sg13_lv_pmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u

* PMOS LOADS
* two full branches a side, one finger short: the replica follower's drain sits 0.18 V above the
* outputs, so four replicas draw more than the core does. At zero input the outputs sit 3 to 24 mV
* above VR (ff to ss).
XMl1a outp pg vdd vdd sg13_lv_pmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u
XMl1b outp pg vdd vdd sg13_lv_pmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u
XMl1c outp pg vdd vdd sg13_lv_pmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u
XMl1d outp pg vdd vdd sg13_lv_pmos w=30u l=0.5u ng=3 as=6.3p ad=6.3p ps=41.3u pd=41.3u
XMl2a outn pg vdd vdd sg13_lv_pmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u
XMl2b outn pg vdd vdd sg13_lv_pmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u
XMl2c outn pg vdd vdd sg13_lv_pmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u
XMl2d outn pg vdd vdd sg13_lv_pmos w=30u l=0.5u ng=3 as=6.3p ad=6.3p ps=41.3u pd=41.3u

* LOAD RESISTORS TO VR
* A quarter rppd, three quarters rsil: rsil's temperature coefficient gives RL about +2200 ppm/K, which
* offsets the triode quad's mobility, so full scale moves less from -40 C to 85 C.
XRLp outp rlp vss rppd w=8u l=3.96u
XRSp rlp vr vss rsil w=0.5u l=29u
XRLn outn rln vss rppd w=8u l=3.96u
XRSn rln vr vss rsil w=0.5u l=29u
.ends squarer
