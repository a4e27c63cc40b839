* RF SOURCE
* differential burst of peak v(env) at fr, through 100 ohm per side
Bsp sp 0 v=0.5*v(env)*sin(2*pi*fr*time)
Bsn sn 0 v=-0.5*v(env)*sin(2*pi*fr*time)
Rsp sp rfp 100
Rsn sn rfn 100
