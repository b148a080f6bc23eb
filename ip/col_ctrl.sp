.subckt col_ctrl pre_n we pch_g pch_gb wen vdd vss

* INPUT PAIRS
xpre_in_n pre_b pre_n vss vss sg13_lv_nmos w=0.6u l=0.13u $ on at rest
xpre_in_p pre_b pre_n vdd vdd sg13_lv_pmos w=0.6u l=0.25u $ off at rest, long for leakage
xpre_buf_n1 pre_t pre_b stack_pre vss sg13_lv_nmos w=0.6u l=0.13u $ off at rest, stacked
xpre_buf_n2 stack_pre pre_b vss vss sg13_lv_nmos w=0.6u l=0.13u $ off at rest, stacked
xpre_buf_p pre_t pre_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ on at rest, five gates of the write path

xwe_in_n we_b we stack_we vss sg13_lv_nmos w=0.3u l=0.13u $ off at rest, stacked
xwe_in_n2 stack_we we vss vss sg13_lv_nmos w=0.3u l=0.13u $ off at rest, stacked
xwe_in_p we_b we vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ on at rest
xwe_buf_n we_t we_b vss vss sg13_lv_nmos w=0.3u l=0.13u $ on at rest
xwe_buf_p we_t we_b vdd vdd sg13_lv_pmos w=0.3u l=0.25u $ off at rest, long for leakage

* BREAK BEFORE MAKE
* The write enable needs the precharge gate high, and the precharge gate stays high until the
* write enable has fallen, so the two never conduct together on either pre_n edge.
xen_na wen_b pch_g en_m1 vss sg13_lv_nmos w=0.6u l=0.13u $ three-high stack, off at rest
xen_nb en_m1 pre_t en_m2 vss sg13_lv_nmos w=0.6u l=0.13u $ three-high stack
xen_nc en_m2 we_t vss vss sg13_lv_nmos w=0.6u l=0.13u $ three-high stack
xen_pa wen_b we_t vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ on at rest
xen_pb wen_b pre_t vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ parallel pull-up
xen_pc wen_b pch_g vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ parallel pull-up
xwen_n wen wen_b vss vss sg13_lv_nmos w=0.6u l=0.13u $ on at rest
xwen_p wen wen_b vdd vdd sg13_lv_pmos w=1.2u l=0.18u $ off at rest, long, 16 enable gates and 80 um of wire

xpg_na pch_gb pre_t vss vss sg13_lv_nmos w=1.2u l=0.13u $ on at rest, starts the write
xpg_nb pch_gb wen vss vss sg13_lv_nmos w=1.2u l=0.13u $ holds pch_gb low while wen is high
xpg_pa pch_m pre_t vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ stacked pull-up, off at rest
xpg_pb pch_gb wen pch_m vdd sg13_lv_pmos w=1.2u l=0.13u $ stacked pull-up
xpg_drv_n pch_g pch_gb stack_pg vss sg13_lv_nmos w=1.2u l=0.13u $ off at rest, stacked, pulls 80 gates down for the precharge
xpg_drv_n2 stack_pg pch_gb vss vss sg13_lv_nmos w=1.2u l=0.13u $ off at rest, stacked
xpg_drv_p pch_g pch_gb vdd vdd sg13_lv_pmos w=2.4u l=0.13u $ on at rest, 80 gates and 80 um of wire

.ends col_ctrl
