.subckt hold_stage hin hout holdb vdd vss

* INPUT INVERTER
xp_in mid hin vdd vdd sg13_lv_pmos w=0.15u l=0.13u $ small gate on the previous stage
xn_in mid hin vss vss sg13_lv_nmos w=0.3u l=0.13u $ timed fall of mid into the drawn wiring

* DELAY INVERTER
xp_dl hout mid vdd vdd sg13_lv_pmos w=0.15u l=0.25u $ slow rise sets the stage delay, 0.35 ns at ss drawn
xn_dla hout mid ndl vss sg13_lv_nmos w=0.15u l=0.13u $ stacked for leakage
xn_dlb ndl mid vss vss sg13_lv_nmos w=0.15u l=0.13u $ stacked for leakage

* ROW DRIVER
xp_pre drv mid vdd vdd sg13_lv_pmos w=0.6u l=0.2u $ drives the stacked row pull-down
xn_pre drv mid vss vss sg13_lv_nmos w=0.15u l=0.13u $ minimum, Hold fall is not timed
xp_row holdb drv vdd vdd sg13_lv_pmos w=0.6u l=0.2u $ long for leakage, Hold fall is not timed
xn_rowa holdb drv nrow vss sg13_lv_nmos w=1u l=0.13u $ fast holdb fall into about 22 fF
xn_rowb nrow drv vss vss sg13_lv_nmos w=1u l=0.13u $ stacked for leakage
.ends hold_stage
