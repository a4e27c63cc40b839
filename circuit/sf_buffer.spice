.subckt sf_buffer inp inn outp outn pd vbn vdd vss

* FOLLOWERS
* Bulk tied to the source (isolated p-well). L 0.5 um for a low threshold, so the sink keeps
* its Vdsat with the gate at 0.47 V at ss. The gate loads the hold node with about 22 fF.
XM1 vdd inp outp outp sg13_lv_nmos w=40u l=0.5u ng=4 as=8.7p ad=5.8p ps=61.74u pd=41.16u
XM2 vdd inn outn outn sg13_lv_nmos w=40u l=0.5u ng=4 as=8.7p ad=5.8p ps=61.74u pd=41.16u

* SINKS
* 60 uA at tt from vbn, IC near 0.5 at L 2 um
XM3 outp vbn vss vss sg13_lv_nmos w=120u l=2u ng=12 as=20.3p ad=17.4p ps=144.06u pd=123.48u
XM4 outn vbn vss vss sg13_lv_nmos w=120u l=2u ng=12 as=20.3p ad=17.4p ps=144.06u pd=123.48u

* PULL-DOWN
* Strong enough that a 400 ps pulse takes both outputs below their final values at tt and ff, so
* both settle upward. It is no stronger, because the reset pulse pulls the low output down before
* its gate has risen (to 0.15 V at tt past full scale), and the sinks must stay saturated there.
XM5 outp pd vss vss sg13_lv_nmos w=2.5u l=0.13u as=0.725p ad=0.725p ps=5.58u pd=5.58u
XM6 outn pd vss vss sg13_lv_nmos w=2.5u l=0.13u as=0.725p ad=0.725p ps=5.58u pd=5.58u

* WIRING
Xw1 outp vss cparasitic c=20f
Xw2 outn vss cparasitic c=20f
.ends sf_buffer
