.subckt row_decoder a0 a1 a2 a3 wl_en wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12
+ wl13 wl14 wl15 vdd vss

* INPUT PAIRS
xin_a0 a0 a0_b vdd vss rd_inv_low
xbuf_a0 a0_b a0_t vdd vss rd_inv_low
xin_a1 a1 a1_b vdd vss rd_inv_low
xbuf_a1 a1_b a1_t vdd vss rd_inv_low
xin_a2 a2 a2_b vdd vss rd_inv_low
xbuf_a2 a2_b a2_t vdd vss rd_inv_low
xin_a3 a3 a3_b vdd vss rd_inv_low
xbuf_a3 a3_b a3_t vdd vss rd_inv_low
xin_en wl_en en_b vdd vss rd_inv_low
xbuf_en en_b en_t vdd vss rd_inv_enable

* LOW PREDECODER (a1 a0)
xpre_low0 a0_t a1_t pl0 vdd vss rd_nor2
xpre_low1 a0_b a1_t pl1 vdd vss rd_nor2
xpre_low2 a0_t a1_b pl2 vdd vss rd_nor2
xpre_low3 a0_b a1_b pl3 vdd vss rd_nor2

* HIGH PREDECODER (a3 a2, gated by wl_en)
xpre_high0 a2_b a3_b en_t phb0 vdd vss rd_nand3
xpre_drv0 phb0 ph0 vdd vss rd_inv_predecode
xpre_high1 a2_t a3_b en_t phb1 vdd vss rd_nand3
xpre_drv1 phb1 ph1 vdd vss rd_inv_predecode
xpre_high2 a2_b a3_t en_t phb2 vdd vss rd_nand3
xpre_drv2 phb2 ph2 vdd vss rd_inv_predecode
xpre_high3 a2_t a3_t en_t phb3 vdd vss rd_nand3
xpre_drv3 phb3 ph3 vdd vss rd_inv_predecode

* ROW GATES AND WORD-LINE DRIVERS
xrow0 pl0 ph0 wlb0 vdd vss rd_nand2
xdrv0 wlb0 wl0 vdd vss rd_wl_driver
xrow1 pl1 ph0 wlb1 vdd vss rd_nand2
xdrv1 wlb1 wl1 vdd vss rd_wl_driver
xrow2 pl2 ph0 wlb2 vdd vss rd_nand2
xdrv2 wlb2 wl2 vdd vss rd_wl_driver
xrow3 pl3 ph0 wlb3 vdd vss rd_nand2
xdrv3 wlb3 wl3 vdd vss rd_wl_driver
xrow4 pl0 ph1 wlb4 vdd vss rd_nand2
xdrv4 wlb4 wl4 vdd vss rd_wl_driver
xrow5 pl1 ph1 wlb5 vdd vss rd_nand2
xdrv5 wlb5 wl5 vdd vss rd_wl_driver
xrow6 pl2 ph1 wlb6 vdd vss rd_nand2
xdrv6 wlb6 wl6 vdd vss rd_wl_driver
xrow7 pl3 ph1 wlb7 vdd vss rd_nand2
xdrv7 wlb7 wl7 vdd vss rd_wl_driver
xrow8 pl0 ph2 wlb8 vdd vss rd_nand2
xdrv8 wlb8 wl8 vdd vss rd_wl_driver
xrow9 pl1 ph2 wlb9 vdd vss rd_nand2
xdrv9 wlb9 wl9 vdd vss rd_wl_driver
xrow10 pl2 ph2 wlb10 vdd vss rd_nand2
xdrv10 wlb10 wl10 vdd vss rd_wl_driver
xrow11 pl3 ph2 wlb11 vdd vss rd_nand2
xdrv11 wlb11 wl11 vdd vss rd_wl_driver
xrow12 pl0 ph3 wlb12 vdd vss rd_nand2
xdrv12 wlb12 wl12 vdd vss rd_wl_driver
xrow13 pl1 ph3 wlb13 vdd vss rd_nand2
xdrv13 wlb13 wl13 vdd vss rd_wl_driver
xrow14 pl2 ph3 wlb14 vdd vss rd_nand2
xdrv14 wlb14 wl14 vdd vss rd_wl_driver
xrow15 pl3 ph3 wlb15 vdd vss rd_nand2
xdrv15 wlb15 wl15 vdd vss rd_wl_driver
.ends row_decoder

* GATES
.subckt rd_inv_low a y vdd vss
xn y a vss vss sg13_lv_nmos w=0.15u l=0.13u $ minimum, least NMOS leakage
xp y a vdd vdd sg13_lv_pmos w=0.3u l=0.25u $ long for leakage, address is not timed
.ends rd_inv_low

.subckt rd_inv_enable a y vdd vss
xn y a vss vss sg13_lv_nmos w=0.3u l=0.13u $ fall of wl_en into four NAND3
xp y a vdd vdd sg13_lv_pmos w=0.6u l=0.18u $ off at rest, slightly long for leakage
.ends rd_inv_enable

.subckt rd_nor2 a b y vdd vss
xna y a vss vss sg13_lv_nmos w=0.15u l=0.13u $ minimum
xnb y b vss vss sg13_lv_nmos w=0.15u l=0.13u $ minimum
xpa mid a vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ stacked pull-up, address settles early
xpb y b mid vdd sg13_lv_pmos w=0.3u l=0.13u $ stacked pull-up
.ends rd_nor2

* The enable input sits next to the output because it arrives last.
.subckt rd_nand3 a b en y vdd vss
xnen y en m1 vss sg13_lv_nmos w=0.45u l=0.13u $ three-high stack, 1.5x unit
xnb m1 b m2 vss sg13_lv_nmos w=0.45u l=0.13u $ three-high stack
xna m2 a vss vss sg13_lv_nmos w=0.45u l=0.13u $ three-high stack
xpen y en vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ on at rest, leaks nothing
xpb y b vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ parallel pull-up
xpa y a vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ parallel pull-up
.ends rd_nand3

.subckt rd_inv_predecode a y vdd vss
xn y a vss vss sg13_lv_nmos w=0.3u l=0.13u $ fall sets the word line fall
xp y a vdd vdd sg13_lv_pmos w=0.6u l=0.18u $ drives four NAND2, slightly long for leakage
.ends rd_inv_predecode

.subckt rd_nand2 a b y vdd vss
xnb y b mid vss sg13_lv_nmos w=0.3u l=0.13u $ two-high stack, off at rest
xna mid a vss vss sg13_lv_nmos w=0.3u l=0.13u $ two-high stack
xpb y b vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ on at rest
xpa y a vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ parallel pull-up
.ends rd_nand2

* The pull-up is off with VDD across it at rest, so it is long to cut leakage.
.subckt rd_wl_driver a y vdd vss
xn y a vss vss sg13_lv_nmos w=0.45u l=0.13u $ holds the word line low
xp y a vdd vdd sg13_lv_pmos w=1.0u l=0.25u $ 32 access gates and 11 fF wire
.ends rd_wl_driver
