.subckt pixel9t bl blb wl holdb vh el vdd vss

* LATCH
xpu_q q qb vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xpd_q q qb vss vss sg13_lv_nmos w=0.30u l=0.13u
xpu_qb qb q vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xpd_qb qb q vss vss sg13_lv_nmos w=0.30u l=0.13u

* ACCESS
xpg_q bl wl q vss sg13_lv_nmos w=0.15u l=0.13u
xpg_qb blb wl qb vss sg13_lv_nmos w=0.15u l=0.13u

* ELECTRODE DRIVER
xpd0 el qb vh vdd sg13_lv_pmos w=0.30u l=0.13u
xnd0 el holdb vss vss sg13_lv_nmos w=0.15u l=0.13u
xnd1 el qb vss vss sg13_lv_nmos w=0.15u l=0.13u
.ends pixel9t
