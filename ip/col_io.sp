.subckt col_io bl blb pch_g pch_gb wen d vdd vss

* DATA LATCH
* d changes on the same edge as pre_n falls, while the enable of the last write is still high. The
* latch opens only once the precharge is on, so new data never reaches the bit lines through an old
* enable. d enters at the clocked inverter, which with the dl inverter is the column's input pair.
xdl_in_pa dl_pm d vdd vdd sg13_lv_pmos w=0.15u l=0.13u $ clocked inverter
xdl_in_pb dl_b pch_g dl_pm vdd sg13_lv_pmos w=0.15u l=0.13u $ open while precharge is on
xdl_in_nb dl_b pch_gb dl_nm vss sg13_lv_nmos w=0.15u l=0.13u $ open while precharge is on
xdl_in_na dl_nm d vss vss sg13_lv_nmos w=0.15u l=0.13u $ clocked inverter
xdl_n dl dl_b vss vss sg13_lv_nmos w=0.15u l=0.13u $ drives one write gate
xdl_p dl dl_b vdd vdd sg13_lv_pmos w=0.3u l=0.18u $ drives one write gate
xdl_kp_pa dl_kpm dl vdd vdd sg13_lv_pmos w=0.15u l=0.13u $ weak keeper
xdl_kp_pb dl_b pch_gb dl_kpm vdd sg13_lv_pmos w=0.15u l=0.13u $ weak keeper, closed latch only
xdl_kp_nb dl_b pch_g dl_knm vss sg13_lv_nmos w=0.15u l=0.13u $ weak keeper, closed latch only
xdl_kp_na dl_knm dl vss vss sg13_lv_nmos w=0.15u l=0.13u $ weak keeper

* PRECHARGE AND EQUALISER
xpch_bl bl pch_g vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ 18 fF to VDD within 4 ns at ss
xpch_blb blb pch_g vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ 18 fF to VDD within 4 ns at ss
xeq bl pch_g blb vdd sg13_lv_pmos w=0.15u l=0.13u $ evens out the last millivolts

* WRITE DRIVER
* The data devices sit on the bit lines and share one enable device at the foot, because only one
* side conducts in a write. The enable gate then carries one device in place of two.
xwr_bl_d bl dl_b wr_foot vss sg13_lv_nmos w=0.5u l=0.13u $ holds bl down against the cell pull-up
xwr_blb_d blb dl wr_foot vss sg13_lv_nmos w=0.5u l=0.13u $ holds blb down against the cell pull-up
xwr_en wr_foot wen vss vss sg13_lv_nmos w=0.5u l=0.13u $ shared, stacked with the data device for leakage

.ends col_io
