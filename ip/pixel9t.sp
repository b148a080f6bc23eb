.subckt pixel9t bl blb wl holdb vh el vdd vss

* LATCH
xpu_q q qb vdd vdd sg13_lv_pmos w=0.15u l=0.25u $ long, leaks 4x less and loses a write sooner
xpd_q q qb vss vss sg13_lv_nmos w=0.30u l=0.13u $ cell ratio 2 over the access device for read SNM
xpu_qb qb q vdd vdd sg13_lv_pmos w=0.15u l=0.25u $ long, leaks 4x less and loses a write sooner
xpd_qb qb q vss vss sg13_lv_nmos w=0.30u l=0.13u $ cell ratio 2 over the access device for read SNM

* ACCESS
xpg_q bl wl q vss sg13_lv_nmos w=0.15u l=0.13u $ minimum, NMOS leak least at minimum L
xpg_qb blb wl qb vss sg13_lv_nmos w=0.15u l=0.13u $ minimum, NMOS leak least at minimum L

* ELECTRODE DRIVER
xpd0 el qb vh vdd sg13_lv_pmos w=0.30u l=0.25u $ off across VDD with zeros held, so long for leakage
xnd0 el holdb vss vss sg13_lv_nmos w=0.15u l=0.13u $ minimum, sinks the 0.18 uA of a VCOM ramp
xnd1 el qb vss vss sg13_lv_nmos w=0.15u l=0.13u $ minimum, discharges only its own electrode
.ends pixel9t
