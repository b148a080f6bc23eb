.subckt col_io bl blb pre_n we d vdd vss

* INPUT PAIRS
xpre_in_n pre_b pre_n vss vss sg13_lv_nmos w=0.15u l=0.13u $ minimum
xpre_in_p pre_b pre_n vdd vdd sg13_lv_pmos w=0.3u l=0.25u $ off at rest, long for leakage
xpre_buf_n1 pre_t pre_b stack_pre vss sg13_lv_nmos w=0.3u l=0.13u $ off at rest, stacked, drives 10 fF of drawn wire
xpre_buf_n2 stack_pre pre_b vss vss sg13_lv_nmos w=0.3u l=0.13u $ off at rest, stacked, drives 10 fF of drawn wire
xpre_buf_p pre_t pre_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ on at rest

xwe_in_n we_b we stack_we vss sg13_lv_nmos w=0.15u l=0.13u $ off at rest, stacked
xwe_in_n2 stack_we we vss vss sg13_lv_nmos w=0.15u l=0.13u $ off at rest, stacked
xwe_in_p we_b we vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ on at rest
xwe_buf_n we_t we_b vss vss sg13_lv_nmos w=0.15u l=0.13u $ on at rest
xwe_buf_p we_t we_b vdd vdd sg13_lv_pmos w=0.15u l=0.35u $ off at rest, long for leakage

xd_in_n d_b d vss vss sg13_lv_nmos w=0.15u l=0.13u $ minimum
xd_in_p d_b d vdd vdd sg13_lv_pmos w=0.15u l=0.25u $ d is static at rest, long for leakage
xd_buf_n d_t d_b vss vss sg13_lv_nmos w=0.15u l=0.13u $ minimum
xd_buf_p d_t d_b vdd vdd sg13_lv_pmos w=0.15u l=0.25u $ long for leakage

* BREAK BEFORE MAKE
* The write enable needs the precharge gate high, and the precharge gate stays high until the
* write enable has fallen, so the two never conduct together on either pre_n edge.
xen_na wen_b we_t en_m1 vss sg13_lv_nmos w=0.3u l=0.13u $ three-high stack, off at rest
xen_nb en_m1 pre_t en_m2 vss sg13_lv_nmos w=0.3u l=0.13u $ three-high stack
xen_nc en_m2 pch_g vss vss sg13_lv_nmos w=0.3u l=0.13u $ three-high stack
xen_pa wen_b we_t vdd vdd sg13_lv_pmos w=0.15u l=0.13u $ on at rest
xen_pb wen_b pre_t vdd vdd sg13_lv_pmos w=0.15u l=0.13u $ parallel pull-up
xen_pc wen_b pch_g vdd vdd sg13_lv_pmos w=0.15u l=0.13u $ parallel pull-up
xwen_n wen wen_b vss vss sg13_lv_nmos w=0.15u l=0.13u $ on at rest
xwen_p wen wen_b vdd vdd sg13_lv_pmos w=0.3u l=0.25u $ off at rest, long for leakage, drives 9 fF of drawn wire

xpg_na pch_gb pre_t vss vss sg13_lv_nmos w=0.15u l=0.13u $ on at rest
xpg_nb pch_gb wen vss vss sg13_lv_nmos w=0.15u l=0.13u $ minimum
xpg_pa pch_m pre_t vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ stacked pull-up, off at rest
xpg_pb pch_gb wen pch_m vdd sg13_lv_pmos w=0.3u l=0.13u $ stacked pull-up
xpg_drv_n pch_g pch_gb stack_pg vss sg13_lv_nmos w=0.3u l=0.13u $ off at rest, stacked, drives 11 fF of drawn wire
xpg_drv_n2 stack_pg pch_gb vss vss sg13_lv_nmos w=0.3u l=0.13u $ off at rest, stacked, drives 11 fF of drawn wire
xpg_drv_p pch_g pch_gb vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ on at rest, three gates and 11 fF of drawn wire

* DATA LATCH
* d changes on the same edge as pre_n, while the enable of the last write is still high. The latch
* opens only once the precharge is on, so new data never reaches the bit lines through an old enable.
xdl_in_pa dl_pm d_t vdd vdd sg13_lv_pmos w=0.15u l=0.13u $ clocked inverter
xdl_in_pb dl_b pch_g dl_pm vdd sg13_lv_pmos w=0.15u l=0.13u $ open while precharge is on
xdl_in_nb dl_b pch_gb dl_nm vss sg13_lv_nmos w=0.15u l=0.13u $ open while precharge is on
xdl_in_na dl_nm d_t vss vss sg13_lv_nmos w=0.15u l=0.13u $ clocked inverter
xdl_n dl dl_b vss vss sg13_lv_nmos w=0.15u l=0.13u $ drives one write gate
xdl_p dl dl_b vdd vdd sg13_lv_pmos w=0.3u l=0.18u $ drives one write gate
xdl_kp_pa dl_kpm dl vdd vdd sg13_lv_pmos w=0.15u l=0.13u $ weak keeper
xdl_kp_pb dl_b pch_gb dl_kpm vdd sg13_lv_pmos w=0.15u l=0.13u $ weak keeper, closed latch only
xdl_kp_nb dl_b pch_g dl_knm vss sg13_lv_nmos w=0.15u l=0.13u $ weak keeper, closed latch only
xdl_kp_na dl_knm dl vss vss sg13_lv_nmos w=0.15u l=0.13u $ weak keeper

* PRECHARGE AND EQUALISER
xpch_bl bl pch_g vdd vdd sg13_lv_pmos w=0.3u l=0.18u $ 18 fF to VDD within 4 ns at ss
xpch_blb blb pch_g vdd vdd sg13_lv_pmos w=0.3u l=0.18u $ 18 fF to VDD within 4 ns at ss
xeq bl pch_g blb vdd sg13_lv_pmos w=0.15u l=0.18u $ evens out the last millivolts

* WRITE DRIVER
* The data devices sit on the bit lines and share one enable device at the foot, because only one
* side conducts in a write. The enable gate then carries one device in place of two.
xwr_bl_d bl dl_b wr_foot vss sg13_lv_nmos w=0.8u l=0.13u $ holds bl down against the cell pull-up
xwr_blb_d blb dl wr_foot vss sg13_lv_nmos w=0.8u l=0.13u $ holds blb down against the cell pull-up
xwr_en wr_foot wen vss vss sg13_lv_nmos w=0.8u l=0.13u $ shared, stacked with the data device for leakage

.ends col_io
