.subckt gm_cell inp inn outp outn vcmo vr vbn vdd vss vtn vbp vcp vcn cmp cmn d1 d2
* Tie cmp and cmn to outp and outn at the top level. They are separate ports so that the stability
* bench can break the common-mode loop there.

* INPUT PAIR
* 24 instances of 10 um a side. The offset reaches the output 5.5 times larger, and the kit's
* length mismatch is drawn once per instance, so the area is split to average it.
XM1a d1 inp s1 vss sg13_lv_nmos w=10u l=0.13u ng=2 as=2.9p ad=1.45p ps=21.16u pd=10.58u
XM1b d1 inp s1 vss sg13_lv_nmos w=10u l=0.13u ng=2 as=2.9p ad=1.45p ps=21.16u pd=10.58u
XM1c d1 inp s1 vss sg13_lv_nmos w=10u l=0.13u ng=2 as=2.9p ad=1.45p ps=21.16u pd=10.58u
XM1d d1 inp s1 vss sg13_lv_nmos w=10u l=0.13u ng=2 as=2.9p ad=1.45p ps=21.16u pd=10.58u
XM1e d1 inp s1 vss sg13_lv_nmos w=10u l=0.13u ng=2 as=2.9p ad=1.45p ps=21.16u pd=10.58u
XM1f d1 inp s1 vss sg13_lv_nmos w=10u l=0.13u ng=2 as=2.9p ad=1.45p ps=21.16u pd=10.58u
XM1g d1 inp s1 vss sg13_lv_nmos w=10u l=0.13u ng=2 as=2.9p ad=1.45p ps=21.16u pd=10.58u
XM1h d1 inp s1 vss sg13_lv_nmos w=10u l=0.13u ng=2 as=2.9p ad=1.45p ps=21.16u pd=10.58u
XM1i d1 inp s1 vss sg13_lv_nmos w=10u l=0.13u ng=2 as=2.9p ad=1.45p ps=21.16u pd=10.58u
XM1j d1 inp s1 vss sg13_lv_nmos w=10u l=0.13u ng=2 as=2.9p ad=1.45p ps=21.16u pd=10.58u
XM1k d1 inp s1 vss sg13_lv_nmos w=10u l=0.13u ng=2 as=2.9p ad=1.45p ps=21.16u pd=10.58u
XM1l d1 inp s1 vss sg13_lv_nmos w=10u l=0.13u ng=2 as=2.9p ad=1.45p ps=21.16u pd=10.58u
XM1m d1 inp s1 vss sg13_lv_nmos w=10u l=0.13u ng=2 as=2.9p ad=1.45p ps=21.16u pd=10.58u
XM1n d1 inp s1 vss sg13_lv_nmos w=10u l=0.13u ng=2 as=2.9p ad=1.45p ps=21.16u pd=10.58u
XM1o d1 inp s1 vss sg13_lv_nmos w=10u l=0.13u ng=2 as=2.9p ad=1.45p ps=21.16u pd=10.58u
XM1p d1 inp s1 vss sg13_lv_nmos w=10u l=0.13u ng=2 as=2.9p ad=1.45p ps=21.16u pd=10.58u
XM1q d1 inp s1 vss sg13_lv_nmos w=10u l=0.13u ng=2 as=2.9p ad=1.45p ps=21.16u pd=10.58u
XM1r d1 inp s1 vss sg13_lv_nmos w=10u l=0.13u ng=2 as=2.9p ad=1.45p ps=21.16u pd=10.58u
XM1s d1 inp s1 vss sg13_lv_nmos w=10u l=0.13u ng=2 as=2.9p ad=1.45p ps=21.16u pd=10.58u
XM1t d1 inp s1 vss sg13_lv_nmos w=10u l=0.13u ng=2 as=2.9p ad=1.45p ps=21.16u pd=10.58u
XM1u d1 inp s1 vss sg13_lv_nmos w=10u l=0.13u ng=2 as=2.9p ad=1.45p ps=21.16u pd=10.58u
XM1v d1 inp s1 vss sg13_lv_nmos w=10u l=0.13u ng=2 as=2.9p ad=1.45p ps=21.16u pd=10.58u
XM1w d1 inp s1 vss sg13_lv_nmos w=10u l=0.13u ng=2 as=2.9p ad=1.45p ps=21.16u pd=10.58u
XM1x d1 inp s1 vss sg13_lv_nmos w=10u l=0.13u ng=2 as=2.9p ad=1.45p ps=21.16u pd=10.58u
XM2a d2 inn s2 vss sg13_lv_nmos w=10u l=0.13u ng=2 as=2.9p ad=1.45p ps=21.16u pd=10.58u
XM2b d2 inn s2 vss sg13_lv_nmos w=10u l=0.13u ng=2 as=2.9p ad=1.45p ps=21.16u pd=10.58u
XM2c d2 inn s2 vss sg13_lv_nmos w=10u l=0.13u ng=2 as=2.9p ad=1.45p ps=21.16u pd=10.58u
XM2d d2 inn s2 vss sg13_lv_nmos w=10u l=0.13u ng=2 as=2.9p ad=1.45p ps=21.16u pd=10.58u
XM2e d2 inn s2 vss sg13_lv_nmos w=10u l=0.13u ng=2 as=2.9p ad=1.45p ps=21.16u pd=10.58u
XM2f d2 inn s2 vss sg13_lv_nmos w=10u l=0.13u ng=2 as=2.9p ad=1.45p ps=21.16u pd=10.58u
XM2g d2 inn s2 vss sg13_lv_nmos w=10u l=0.13u ng=2 as=2.9p ad=1.45p ps=21.16u pd=10.58u
XM2h d2 inn s2 vss sg13_lv_nmos w=10u l=0.13u ng=2 as=2.9p ad=1.45p ps=21.16u pd=10.58u
XM2i d2 inn s2 vss sg13_lv_nmos w=10u l=0.13u ng=2 as=2.9p ad=1.45p ps=21.16u pd=10.58u
XM2j d2 inn s2 vss sg13_lv_nmos w=10u l=0.13u ng=2 as=2.9p ad=1.45p ps=21.16u pd=10.58u
XM2k d2 inn s2 vss sg13_lv_nmos w=10u l=0.13u ng=2 as=2.9p ad=1.45p ps=21.16u pd=10.58u
XM2l d2 inn s2 vss sg13_lv_nmos w=10u l=0.13u ng=2 as=2.9p ad=1.45p ps=21.16u pd=10.58u
XM2m d2 inn s2 vss sg13_lv_nmos w=10u l=0.13u ng=2 as=2.9p ad=1.45p ps=21.16u pd=10.58u
XM2n d2 inn s2 vss sg13_lv_nmos w=10u l=0.13u ng=2 as=2.9p ad=1.45p ps=21.16u pd=10.58u
XM2o d2 inn s2 vss sg13_lv_nmos w=10u l=0.13u ng=2 as=2.9p ad=1.45p ps=21.16u pd=10.58u
XM2p d2 inn s2 vss sg13_lv_nmos w=10u l=0.13u ng=2 as=2.9p ad=1.45p ps=21.16u pd=10.58u
XM2q d2 inn s2 vss sg13_lv_nmos w=10u l=0.13u ng=2 as=2.9p ad=1.45p ps=21.16u pd=10.58u
XM2r d2 inn s2 vss sg13_lv_nmos w=10u l=0.13u ng=2 as=2.9p ad=1.45p ps=21.16u pd=10.58u
XM2s d2 inn s2 vss sg13_lv_nmos w=10u l=0.13u ng=2 as=2.9p ad=1.45p ps=21.16u pd=10.58u
XM2t d2 inn s2 vss sg13_lv_nmos w=10u l=0.13u ng=2 as=2.9p ad=1.45p ps=21.16u pd=10.58u
XM2u d2 inn s2 vss sg13_lv_nmos w=10u l=0.13u ng=2 as=2.9p ad=1.45p ps=21.16u pd=10.58u
XM2v d2 inn s2 vss sg13_lv_nmos w=10u l=0.13u ng=2 as=2.9p ad=1.45p ps=21.16u pd=10.58u
XM2w d2 inn s2 vss sg13_lv_nmos w=10u l=0.13u ng=2 as=2.9p ad=1.45p ps=21.16u pd=10.58u
XM2x d2 inn s2 vss sg13_lv_nmos w=10u l=0.13u ng=2 as=2.9p ad=1.45p ps=21.16u pd=10.58u

* DEGENERATION AND TAILS
* rppd halves set Gm near 0.12 mS a side, so 1 mV held 30 ns gives about 6 mV on the pair. The
* drawn outputs carry less capacitance than the first estimate, so 9.3 um holds the gain row at ff.
XR1 s1 mid vss rppd w=1u l=9.3u
XR2 mid s2 vss rppd w=1u l=9.3u
* 600 um2 each for offset, with W/L high enough that Vdsat fits under the 0.18 V source level
XM3 s1 vtn vss vss sg13_lv_nmos w=150u l=4u ng=15 as=23.2p ad=23.2p ps=164.64u pd=164.64u
XM4 s2 vtn vss vss sg13_lv_nmos w=150u l=4u ng=15 as=23.2p ad=23.2p ps=164.64u pd=164.64u
* CMFB control at the midpoint: one device, so its mismatch does not reach the output
XM5 mid x vss vss sg13_lv_nmos w=10u l=0.13u as=2.9p ad=2.9p ps=20.58u pd=20.58u

* CASCODES AND LOADS
* NMOS cascodes deep in weak inversion, where Vdsat is within a few mV of its floor (about 90 mV at
* ss, 115 mV at tt, 135 mV at ff). L 0.3 um keeps their gate and source capacitance low, because
* their sources are the slowest pole after the squarer (carry_previous_window).
XM6 outn vcn d1 vss sg13_lv_nmos w=60u l=0.3u ng=6 as=11.6p ad=8.7p ps=82.32u pd=61.74u
XM7 outp vcn d2 vss sg13_lv_nmos w=60u l=0.3u ng=6 as=11.6p ad=8.7p ps=82.32u pd=61.74u
* PMOS cascodes short and wide for the lowest Vdsat under the ceiling, at the density of XM23
XM8 outn vcp u1 vdd sg13_lv_pmos w=120u l=0.3u ng=12 as=20.3p ad=17.4p ps=144.06u pd=123.48u
XM9 outp vcp u2 vdd sg13_lv_pmos w=120u l=0.3u ng=12 as=20.3p ad=17.4p ps=144.06u pd=123.48u
* 750 um2 each for offset, near IC 0.3
XM10 u1 vbp vdd vdd sg13_lv_pmos w=450u l=1.67u ng=45 as=66.7p ad=66.7p ps=473.34u pd=473.34u
XM11 u2 vbp vdd vdd sg13_lv_pmos w=450u l=1.67u ng=45 as=66.7p ad=66.7p ps=473.34u pd=473.34u

* COMMON-MODE FEEDBACK
* Followers in their own p-well (bulk to source) so that they still conduct with the outputs at 0.47 V at ss
XM12 vdd cmp f1 f1 sg13_lv_nmos w=20u l=0.5u ng=2 as=5.8p ad=2.9p ps=41.16u pd=20.58u
XM13 vdd cmn f2 f2 sg13_lv_nmos w=20u l=0.5u ng=2 as=5.8p ad=2.9p ps=41.16u pd=20.58u
XM14 vdd vcmo fr fr sg13_lv_nmos w=20u l=0.5u ng=2 as=5.8p ad=2.9p ps=41.16u pd=20.58u
XM15 f1 vbn vss vss sg13_lv_nmos w=20u l=2u ng=2 as=5.8p ad=2.9p ps=41.16u pd=20.58u
XM16 f2 vbn vss vss sg13_lv_nmos w=20u l=2u ng=2 as=5.8p ad=2.9p ps=41.16u pd=20.58u
XM17 fr vbn vss vss sg13_lv_nmos w=20u l=2u ng=2 as=5.8p ad=2.9p ps=41.16u pd=20.58u
* 20 kohm a side keeps the follower current positive at the full output swing
XR3 f1 avg vss rppd w=1u l=77u
XR4 f2 avg vss rppd w=1u l=77u
* error amplifier, small gates to keep the averaging pole near 400 MHz
XM18 e1 avg et et sg13_lv_pmos w=10u l=0.3u as=2.9p ad=2.9p ps=20.58u pd=20.58u
XM19 x fr et et sg13_lv_pmos w=10u l=0.3u as=2.9p ad=2.9p ps=20.58u pd=20.58u
XM20 et vbp vdd vdd sg13_lv_pmos w=450u l=1.67u ng=45 as=66.7p ad=66.7p ps=473.34u pd=473.34u
XM21 e1 e1 vss vss sg13_lv_nmos w=4u l=0.5u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XM22 x e1 vss vss sg13_lv_nmos w=4u l=0.5u as=1.16p ad=1.16p ps=8.58u pd=8.58u
* XM23 against XM5 sets the loop gain: crossover 45 to 60 MHz, 60 degrees or more in pair A at ff
XM23 x x vss vss sg13_lv_nmos w=2.5u l=0.13u as=0.725p ad=0.725p ps=5.58u pd=5.58u
XM24 x vbp vdd vdd sg13_lv_pmos w=34u l=1.67u ng=4 as=7.395p ad=4.93p ps=52.74u pd=35.16u

* NEUTRALISATION
* cross-coupled MIM equal to the input pair's gate-drain capacitance, so a step of the squarer
* output reaches neither cascode source before its current does
XCn1 inn d1 cap_cmim w=7.3u l=7.3u
XCn2 inp d2 cap_cmim w=7.3u l=7.3u

.ends gm_cell
