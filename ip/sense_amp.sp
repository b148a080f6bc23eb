.subckt sense_amp bl blb sae q vdd vss

* INPUT PAIR
xsae_in_n sae_b sae stack_sae vss sg13_lv_nmos w=0.3u l=0.13u $ off at rest, stacked
xsae_in_n2 stack_sae sae vss vss sg13_lv_nmos w=0.3u l=0.13u $ off at rest, stacked
xsae_in_p sae_b sae vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ on at rest
xsae_buf_n sae_t sae_b vss vss sg13_lv_nmos w=0.45u l=0.13u $ on at rest
xsae_buf_p sae_t sae_b vdd vdd sg13_lv_pmos w=1.0u l=0.18u $ tail and four reset gates, slightly long

* LATCH-TYPE AMPLIFIER
* The bit lines see only the input gates, so the amplifier needs no isolation devices.
xtail tail sae_t tail_s vss sg13_lv_nmos w=0.8u l=0.13u $ stacked tail, off at rest
xtail2 tail_s sae_t vss vss sg13_lv_nmos w=0.8u l=0.13u $ stacked tail, off at rest
xin_bl x1 bl tail vss sg13_lv_nmos w=0.8u l=0.13u $ about 12 mV sigma offset
xin_blb x2 blb tail vss sg13_lv_nmos w=0.8u l=0.13u $ about 12 mV sigma offset
xcross_nn outn outp x1 vss sg13_lv_nmos w=0.4u l=0.13u $ regenerative pair
xcross_np outp outn x2 vss sg13_lv_nmos w=0.4u l=0.13u $ regenerative pair
xcross_pn outn outp vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ regenerative pair
xcross_pp outp outn vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ regenerative pair
xrst_outn outn sae_t vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ reset to VDD while sae is low
xrst_outp outp sae_t vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ reset to VDD while sae is low
xrst_x1 x1 sae_t vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ clears the inner nodes, as wide as its chain
xrst_x2 x2 sae_t vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ clears the inner nodes, as wide as its chain

* OUTPUT LATCH
* NAND set-reset latch. outn falls when bl is above blb, which sets q. Both inputs return high
* while sae is low, so q holds through the next precharge.
xset_na latq outn set_m vss sg13_lv_nmos w=0.3u l=0.13u $ two-high stack
xset_nb set_m latqb vss vss sg13_lv_nmos w=0.3u l=0.13u $ two-high stack
xset_pa latq outn vdd vdd sg13_lv_pmos w=0.3u l=0.35u $ no fight in a NAND latch, long for leakage
xset_pb latq latqb vdd vdd sg13_lv_pmos w=0.3u l=0.35u $ long for leakage
xrst_na latqb outp rst_m vss sg13_lv_nmos w=0.3u l=0.13u $ two-high stack
xrst_nb rst_m latq vss vss sg13_lv_nmos w=0.3u l=0.13u $ two-high stack
xrst_pa latqb outp vdd vdd sg13_lv_pmos w=0.3u l=0.35u $ no fight in a NAND latch, long for leakage
xrst_pb latqb latq vdd vdd sg13_lv_pmos w=0.3u l=0.35u $ long for leakage

* OUTPUT BUFFER
xq_n q latqb vss vss sg13_lv_nmos w=0.15u l=0.13u $ minimum
xq_p q latqb vdd vdd sg13_lv_pmos w=0.3u l=0.25u $ long for leakage
.ends sense_amp
