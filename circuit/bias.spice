.subckt bias ibias vbn vtn vbp vcp vcn vr vcmo vdd vss

* REFERENCE
* IBIAS diode, 20 uA in W/L 40/2. Other blocks mirror vbn with L 2 um at 0.5 uA per um.
XR0 ibias vbn vss rppd w=1u l=2u
XM0 ibias vbn vss vss sg13_lv_nmos w=40u l=2u ng=4 as=8.7p ad=5.8p ps=61.74u pd=41.16u
* vbp for the Gm loads, 0.089 uA per um at L 1.67 um. XM1 runs at a higher Vds than XM0,
* so it is drawn 32 um for 19 uA.
XM1 vbp vbn vss vss sg13_lv_nmos w=32u l=2u ng=4 as=6.96p ad=4.64p ps=49.74u pd=33.16u
XM2 vbp vbp vdd vdd sg13_lv_pmos w=225u l=1.67u ng=25 as=33.93p ad=33.93p ps=241.54u pd=241.54u
* vtn for the Gm tails, 10 uA at their density
XM3 vtn vbp vdd vdd sg13_lv_pmos w=112u l=1.67u ng=14 as=18.56p ad=16.24p ps=132.64u pd=116.06u
XM4 vtn vtn vss vss sg13_lv_nmos w=50u l=4u ng=5 as=8.7p ad=8.7p ps=61.74u pd=61.74u
* PMOS line at L 0.5 um for the two followers
XM5 vq vbn vss vss sg13_lv_nmos w=40u l=2u ng=4 as=8.7p ad=5.8p ps=61.74u pd=41.16u
XM6 vq vq vdd vdd sg13_lv_pmos w=40u l=0.5u ng=4 as=8.7p ad=5.8p ps=61.74u pd=41.16u

* PTAT CURRENT
* Weak-inversion Vgs difference across XR1, about 2.8 uA at tt. The offsets below take a part
* of it, so that they follow Vdsat over temperature and not the rppd corner.
XM7 pa vbp vdd vdd sg13_lv_pmos w=28u l=1.67u ng=4 as=6.09p ad=4.06p ps=43.74u pd=29.16u
XM8 pa pa vss vss sg13_lv_nmos w=10u l=2u as=2.9p ad=2.9p ps=20.58u pd=20.58u
XM9 vpt pa pb vss sg13_lv_nmos w=80u l=2u ng=8 as=14.5p ad=11.6p ps=102.9u pd=82.32u
XR1 pb vss vss rppd w=1u l=107.7u
XM10 vpt vpt vdd vdd sg13_lv_pmos w=28u l=1.67u ng=4 as=6.09p ad=4.06p ps=43.74u pd=29.16u
XM11 vptn vpt vdd vdd sg13_lv_pmos w=28u l=1.67u ng=4 as=6.09p ad=4.06p ps=43.74u pd=29.16u
XM12 vptn vptn vss vss sg13_lv_nmos w=5u l=2u as=1.45p ad=1.45p ps=10.58u pd=10.58u

* VR
* Replica of the Gm input at its current density, on top of 0.18 V (tt) for the tails
XM13 vref vbp vdd vdd sg13_lv_pmos w=99u l=1.67u ng=11 as=15.66p ad=15.66p ps=111.48u pd=111.48u
XM14 vref vref svr vss sg13_lv_nmos w=25u l=0.13u ng=5 as=4.35p ad=4.35p ps=31.74u pd=31.74u
XR2 svr vss vss rppd w=1u l=68.6u
XM15 svr vpt vdd vdd sg13_lv_pmos w=62u l=1.67u ng=8 as=11.2375p ad=8.99p ps=80.4u pd=64.32u
* PMOS follower with its level-shift replica at equal density. 250 uA at tt keeps the shift under
* 30 mV when the squarer sinks 0.2 mA into VR.
XM16 gvr gvr vref vref sg13_lv_pmos w=24u l=0.3u ng=3 as=4.64p ad=4.64p ps=33.16u pd=33.16u
XM17 gvr vbn vss vss sg13_lv_nmos w=10u l=2u as=2.9p ad=2.9p ps=20.58u pd=20.58u
XM18 vss gvr vr vr sg13_lv_pmos w=1320u l=0.3u ng=165 as=192.56p ad=192.56p ps=1376.14u pd=1376.14u
XM19 vr vq vdd vdd sg13_lv_pmos w=380u l=0.5u ng=38 as=58p ad=55.1p ps=411.6u pd=391.02u
XC0 vr vss cap_cmim w=26u l=26u

* CASCODE GATES
* vcn puts the Gm cascode source at 0.35 V (tt), Vdsat of the input pair above its source. XM21
* runs at the density of the cascodes.
XM20 vcn vbp vdd vdd sg13_lv_pmos w=42u l=1.67u ng=6 as=8.12p ad=6.09p ps=58.32u pd=43.74u
XM21 vcn vcn scn vss sg13_lv_nmos w=5.5u l=0.3u as=1.595p ad=1.595p ps=11.58u pd=11.58u
XR3 scn vss vss rppd w=1u l=113.7u
XM22 scn vpt vdd vdd sg13_lv_pmos w=76u l=1.67u ng=8 as=13.775p ad=11.02p ps=97.9u pd=78.32u
* vcp leaves the Gm loads about 15 mV above their Vdsat at zero input, and the rest of the supply
* to the cascodes
XR4 vdd scp vss rppd w=1u l=33.6u
XM23 vcp vcp scp vdd sg13_lv_pmos w=6u l=0.3u as=1.74p ad=1.74p ps=12.58u pd=12.58u
XM24 vcp vbn vss vss sg13_lv_nmos w=4u l=2u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XM25 scp vptn vss vss sg13_lv_nmos w=15.5u l=2u ng=2 as=4.495p ad=2.2475p ps=32.16u pd=16.08u

* VCMO
* VDD less a drop across XR5: 0.685 V at ss, 0.705 V at tt and 0.739 V at ff. XM31 feeds cmref
* 1.5 uA less than XM26 draws from it, so XR5 carries that much of the bias current besides the
* PTAT current. VCMO then rises faster with VDD, which the NMOS cascodes need at ff.
XR5 vdd cmref vss rppd w=1u l=102u
XM26 gcm gcm cmref cmref sg13_lv_pmos w=10u l=0.3u as=2.9p ad=2.9p ps=20.58u pd=20.58u
XM27 gcm vbn vss vss sg13_lv_nmos w=10u l=2u as=2.9p ad=2.9p ps=20.58u pd=20.58u
XM31 cmref vq vdd vdd sg13_lv_pmos w=6u l=0.5u as=1.74p ad=1.74p ps=12.58u pd=12.58u
* 5 um fingers as in XM12, which keeps the mirror ratio within 0.3% over the corners
XM28 cmref vptn vss vss sg13_lv_nmos w=25u l=2u ng=5 as=4.35p ad=4.35p ps=31.74u pd=31.74u

* Class-A follower at 230 uA (tt), near the density of XM26. Its standing current is the most it
* can source, and the top plates draw on it through their switches after the buffer pull-down.
XM29 vss gcm vcmo vcmo sg13_lv_pmos w=440u l=0.3u ng=44 as=66.7p ad=63.8p ps=473.34u pd=452.76u
XM30 vcmo vq vdd vdd sg13_lv_pmos w=360u l=0.5u ng=36 as=55.1p ad=52.2p ps=391.02u pd=370.44u
XC1 vcmo vss cap_cmim w=26u l=26u
* XC2 holds the follower's gate, which XM27's 5 uA alone could not, so a load step sees 1/gm
XC2 gcm vss cap_cmim w=26u l=26u
.ends bias
