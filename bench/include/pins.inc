.subckt pin_code ws0 ws1 ws2 ws3 ws4 ws5 ws6 ws7 wl0 wl1 wl2 wl3
+ sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 m0 m1 vdd vss wstart=0 wlen=12 slen=12 mode=0

* TESTER DRIVERS
* each pin is driven to a rail through 1 kohm
Ews0 dws0 vss vdd vss {(floor(wstart/1)-2*floor(wstart/2))}
Rws0 dws0 ws0 1k
Ews1 dws1 vss vdd vss {(floor(wstart/2)-2*floor(wstart/4))}
Rws1 dws1 ws1 1k
Ews2 dws2 vss vdd vss {(floor(wstart/4)-2*floor(wstart/8))}
Rws2 dws2 ws2 1k
Ews3 dws3 vss vdd vss {(floor(wstart/8)-2*floor(wstart/16))}
Rws3 dws3 ws3 1k
Ews4 dws4 vss vdd vss {(floor(wstart/16)-2*floor(wstart/32))}
Rws4 dws4 ws4 1k
Ews5 dws5 vss vdd vss {(floor(wstart/32)-2*floor(wstart/64))}
Rws5 dws5 ws5 1k
Ews6 dws6 vss vdd vss {(floor(wstart/64)-2*floor(wstart/128))}
Rws6 dws6 ws6 1k
Ews7 dws7 vss vdd vss {(floor(wstart/128)-2*floor(wstart/256))}
Rws7 dws7 ws7 1k
Ewl0 dwl0 vss vdd vss {(floor(wlen/1)-2*floor(wlen/2))}
Rwl0 dwl0 wl0 1k
Ewl1 dwl1 vss vdd vss {(floor(wlen/2)-2*floor(wlen/4))}
Rwl1 dwl1 wl1 1k
Ewl2 dwl2 vss vdd vss {(floor(wlen/4)-2*floor(wlen/8))}
Rwl2 dwl2 wl2 1k
Ewl3 dwl3 vss vdd vss {(floor(wlen/8)-2*floor(wlen/16))}
Rwl3 dwl3 wl3 1k
Esl0 dsl0 vss vdd vss {(floor(slen/1)-2*floor(slen/2))}
Rsl0 dsl0 sl0 1k
Esl1 dsl1 vss vdd vss {(floor(slen/2)-2*floor(slen/4))}
Rsl1 dsl1 sl1 1k
Esl2 dsl2 vss vdd vss {(floor(slen/4)-2*floor(slen/8))}
Rsl2 dsl2 sl2 1k
Esl3 dsl3 vss vdd vss {(floor(slen/8)-2*floor(slen/16))}
Rsl3 dsl3 sl3 1k
Esl4 dsl4 vss vdd vss {(floor(slen/16)-2*floor(slen/32))}
Rsl4 dsl4 sl4 1k
Esl5 dsl5 vss vdd vss {(floor(slen/32)-2*floor(slen/64))}
Rsl5 dsl5 sl5 1k
Esl6 dsl6 vss vdd vss {(floor(slen/64)-2*floor(slen/128))}
Rsl6 dsl6 sl6 1k
Esl7 dsl7 vss vdd vss {(floor(slen/128)-2*floor(slen/256))}
Rsl7 dsl7 sl7 1k
Em0 dm0 vss vdd vss {(floor(mode/1)-2*floor(mode/2))}
Rm0 dm0 m0 1k
Em1 dm1 vss vdd vss {(floor(mode/2)-2*floor(mode/4))}
Rm1 dm1 m1 1k
.ends pin_code
