.subckt channel rfp rfn tp tn ibias wa wb ra rb test abut outap outan outbp outbn vdd vss

* SIGNAL PATH
Xsq rfp rfn tp tn sqp sqn x vr vbn tst tstb vdd vss squarer
* gd1 and gd2 are the Gm cell's NMOS cascode sources, brought out for the equaliser
Xgm sqp sqn gp gn vcmo vr vbn vdd vss vtn vbp vcp vcn gp gn gd1 gd2 gm_cell

* CAPACITOR PAIRS
* the dump pair is always in reset and never holds; its hold side is tied to VCMO
Xpa gp gn hap han vcmo swa swab sha shab sra srab vdd vss cap_pair
Xpb gp gn hbp hbn vcmo swb swbb shb shbb srb srbb vdd vss cap_pair
Xpd gp gn vcmo vcmo vcmo swd swdb vss vdd vdd vss vdd vss cap_pair

* BUFFERS
Xba hap han outap outan pda vbn vdd vss sf_buffer
Xbb hbp hbn outbp outbn pdb vbn vdd vss sf_buffer

* BIAS AND DRIVERS
Xbias ibias vbn vtn vbp vcp vcn vr vcmo vdd vss bias
Xdrv wa wb ra rb test gp gn sqp sqn gd1 gd2 swa swab sha shab sra srab swb swbb shb shbb srb srbb
+ swd swdb pda pdb tst tstb abut vdd vss switch_driver
.ends channel
