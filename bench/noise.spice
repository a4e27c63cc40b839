* noise: squarer and Gm cell, output current noise through a 30 ns window

* SUPPLY, BIAS AND MODE
Vdd vdd 0 {vdd}
Ibias vdd ibias 20u
Vtst tst 0 0
Vtstb tstb 0 {vdd}

* RF INPUT AT REST
Vin sp 0 dc 0 ac 1
Rsp sp rfp 100
Rsn rfn 0 100

* CHAIN
Xsq rfp rfn tp tn sqp sqn x vr vbn tst tstb vdd 0 squarer
Xgm sqp sqn gp gn vcmo vr vbn vdd 0 vtn vbp vcp vcn gp gn gd1 gd2 gm_cell
Xbias ibias vbn vtn vbp vcp vcn vr vcmo vdd 0 bias

* CURRENT SENSE
* the Gm outputs are held at VCMO, and H gives the differential output current as a voltage (1 V per A)
Ecm cm 0 vcmo 0 1
Vsp gp cm 0
Vsn gn cm 0
Hdiff idiff 0 poly(2) vsp vsn 0 1 -1

.control
set num_threads=1
op
noise v(idiff) Vin dec 20 1k 5meg
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise_low.txt onoise_spectrum
noise v(idiff) Vin lin 400 5meg 1g
setplot noise3
wrdata noise_high.txt onoise_spectrum
* held value per unit charge: A_h A_sf / C with 1 pF per side, 0.93 and 0.95 from the gain budget
* noise below 1 kHz drifts over more than a millisecond, so it counts with the offset and the zero reading
shell PYTHONPATH=$ROOT python3 -m measure noise noise_low.txt noise_high.txt --density onoise_spectrum --window 30n --gain 8.8e11 --low 1k --name held_noise_mv
.endc
.end
