.subckt bank_select a0 a1 a2 a3 a4 a5 wl_en pre_n we sae d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12
+ d13 d14 d15 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 a0_bank0 a1_bank0 wl_en_bank0
+ a0_bank1 a1_bank1 wl_en_bank1 a0_bank2 a1_bank2 wl_en_bank2 a0_bank3 a1_bank3 wl_en_bank3
+ a2_banks a3_banks pre_n_upper we_upper sae_upper pre_n_lower we_lower sae_lower d_upper0
+ d_upper1 d_upper2 d_upper3 d_upper4 d_upper5 d_upper6 d_upper7 d_upper8 d_upper9 d_upper10
+ d_upper11 d_upper12 d_upper13 d_upper14 d_upper15 d_lower0 d_lower1 d_lower2 d_lower3 d_lower4
+ d_lower5 d_lower6 d_lower7 d_lower8 d_lower9 d_lower10 d_lower11 d_lower12 d_lower13 d_lower14
+ d_lower15 q_upper0 q_upper1 q_upper2 q_upper3 q_upper4 q_upper5 q_upper6 q_upper7 q_upper8
+ q_upper9 q_upper10 q_upper11 q_upper12 q_upper13 q_upper14 q_upper15 q_lower0 q_lower1 q_lower2
+ q_lower3 q_lower4 q_lower5 q_lower6 q_lower7 q_lower8 q_lower9 q_lower10 q_lower11 q_lower12
+ q_lower13 q_lower14 q_lower15 vdd vss

* INPUT PAIRS
xin_a0 a0 a0_b vdd vss bs_inv_pin
xbuf_a0 a0_b a0_t vdd vss bs_inv_pin
xin_a1 a1 a1_b vdd vss bs_inv_pin
xbuf_a1 a1_b a1_t vdd vss bs_inv_pin
xin_a2 a2 a2_b vdd vss bs_inv_pin
xbuf_a2 a2_b a2_banks vdd vss bs_inv_long
xin_a3 a3 a3_b vdd vss bs_inv_pin
xbuf_a3 a3_b a3_banks vdd vss bs_inv_long
xin_a4 a4 a4_b vdd vss bs_inv_pin
xbuf_a4 a4_b a4_t vdd vss bs_inv_pin
* a5 gates both strips and all 16 lower data lines, so it gets a third inverter for a5_b.
xin_a5 a5 a5_n vdd vss bs_inv_strip
xbuf_a5 a5_n a5_t vdd vss bs_inv_bus
xbus_a5 a5_t a5_b vdd vss bs_inv_wide
* pre_n and we meet their strip gates after one inverter, which make the second half of the pair.
xin_pre pre_n pre_b vdd vss bs_inv_strip
xin_we we we_b vdd vss bs_inv_strip
xin_sae sae sae_b vdd vss bs_inv_strip
xbuf_sae sae_b sae_t vdd vss bs_inv_strip

* BANK DECODE (a5 a4)
xdec0 a5_b a4_b dec_b0 vdd vss bs_nand2
xdec1 a5_b a4_t dec_b1 vdd vss bs_nand2
xdec2 a5_t a4_b dec_b2 vdd vss bs_nand2
xdec3 a5_t a4_t dec_b3 vdd vss bs_nand2
xdec_t0 dec_b0 dec_t0 vdd vss bs_inv_pin
xdec_t1 dec_b1 dec_t1 vdd vss bs_inv_pin
xdec_t2 dec_b2 dec_t2 vdd vss bs_inv_pin
xdec_t3 dec_b3 dec_t3 vdd vss bs_inv_pin

* BANK LINES
* Each line is low unless its bank is addressed, so an idle bank's low predecoder and
* wl_en input pair stay still. wl_en enters its bank's NAND2 directly, and the driver after it
* pulls the line up through one PMOS, so the timed path is two stages with no stacked pull-up.
xbank0_a0 dec_b0 a0_b a0_bank0 vdd vss bs_nor2_address
xbank0_a1 dec_b0 a1_b a1_bank0 vdd vss bs_nor2_address
xbank0_gate wl_en dec_t0 en_b0 vdd vss bs_nand2_near
xbank0_en en_b0 wl_en_bank0 vdd vss bs_inv_near
xbank1_a0 dec_b1 a0_b a0_bank1 vdd vss bs_nor2_address
xbank1_a1 dec_b1 a1_b a1_bank1 vdd vss bs_nor2_address
xbank1_gate wl_en dec_t1 en_b1 vdd vss bs_nand2_near
xbank1_en en_b1 wl_en_bank1 vdd vss bs_inv_near
xbank2_a0 dec_b2 a0_b a0_bank2 vdd vss bs_nor2_address
xbank2_a1 dec_b2 a1_b a1_bank2 vdd vss bs_nor2_address
xbank2_gate wl_en dec_t2 en_b2 vdd vss bs_nand2_far
xbank2_en en_b2 wl_en_bank2 vdd vss bs_inv_far
xbank3_a0 dec_b3 a0_b a0_bank3 vdd vss bs_nor2_address
xbank3_a1 dec_b3 a1_b a1_bank3 vdd vss bs_nor2_address
xbank3_gate wl_en dec_t3 en_b3 vdd vss bs_nand2_far
xbank3_en en_b3 wl_en_bank3 vdd vss bs_inv_far

* STRIP CONTROLS
* The strip of the other half keeps pre_n high, we and sae low, so its bit lines float and
* its sense amplifiers and output latches hold.
xpre_upper pre_b a5_b pre_n_upper vdd vss bs_nand2_strip
xpre_lower pre_b a5_t pre_n_lower vdd vss bs_nand2_strip
xwe_upper a5_t we_b we_upper vdd vss bs_nor2_strip
xwe_lower a5_b we_b we_lower vdd vss bs_nor2_strip
xsae_upper a5_t sae_b sae_upper vdd vss bs_nor2_strip
xsae_lower a5_b sae_b sae_lower vdd vss bs_nor2_strip

* OUTPUT SELECT LATCH
* A NAND2 latch, open while sae is high. The address changes only at the start of a cycle, while
* sae is low, so the latch holds the a5 of the last read until the next read's sae rises, and q
* never shows the other strip's old word.
xsel_set a5_t sae_t sel_set_b vdd vss bs_nand2
xsel_reset a5_n sae_t sel_reset_b vdd vss bs_nand2
xsel_high sel_set_b held_b held vdd vss bs_nand2_strip
xsel_low sel_reset_b held held_b vdd vss bs_nand2_strip
* The latch drives the 16 bits through inverters. Loaded with the select lines along the data
* row, it did not flip within the sae pulse at ss.
xsel_drive held_b select vdd vss bs_inv_wide
xsel_drive_b held select_b vdd vss bs_inv_wide

* DATA BITS
xbit0 d0 a5_b select select_b q_upper0 q_lower0 d_upper0 d_lower0 q0 vdd vss bs_bit
xbit1 d1 a5_b select select_b q_upper1 q_lower1 d_upper1 d_lower1 q1 vdd vss bs_bit
xbit2 d2 a5_b select select_b q_upper2 q_lower2 d_upper2 d_lower2 q2 vdd vss bs_bit
xbit3 d3 a5_b select select_b q_upper3 q_lower3 d_upper3 d_lower3 q3 vdd vss bs_bit
xbit4 d4 a5_b select select_b q_upper4 q_lower4 d_upper4 d_lower4 q4 vdd vss bs_bit
xbit5 d5 a5_b select select_b q_upper5 q_lower5 d_upper5 d_lower5 q5 vdd vss bs_bit
xbit6 d6 a5_b select select_b q_upper6 q_lower6 d_upper6 d_lower6 q6 vdd vss bs_bit
xbit7 d7 a5_b select select_b q_upper7 q_lower7 d_upper7 d_lower7 q7 vdd vss bs_bit
xbit8 d8 a5_b select select_b q_upper8 q_lower8 d_upper8 d_lower8 q8 vdd vss bs_bit
xbit9 d9 a5_b select select_b q_upper9 q_lower9 d_upper9 d_lower9 q9 vdd vss bs_bit
xbit10 d10 a5_b select select_b q_upper10 q_lower10 d_upper10 d_lower10 q10 vdd vss bs_bit
xbit11 d11 a5_b select select_b q_upper11 q_lower11 d_upper11 d_lower11 q11 vdd vss bs_bit
xbit12 d12 a5_b select select_b q_upper12 q_lower12 d_upper12 d_lower12 q12 vdd vss bs_bit
xbit13 d13 a5_b select select_b q_upper13 q_lower13 d_upper13 d_lower13 q13 vdd vss bs_bit
xbit14 d14 a5_b select select_b q_upper14 q_lower14 d_upper14 d_lower14 q14 vdd vss bs_bit
xbit15 d15 a5_b select select_b q_upper15 q_lower15 d_upper15 d_lower15 q15 vdd vss bs_bit
.ends bank_select

* GATES
* Inputs are listed from the device nearest the supply. Devices wider than the rows' bands are
* drawn as parallel fingers, and wide stacks as parallel stacks, which the netlist repeats.
.subckt bs_inv_pin a y vdd vss
xn y a vss vss sg13_lv_nmos w=0.15u l=0.13u $ minimum
xp y a vdd vdd sg13_lv_pmos w=0.3u l=0.25u $ long for leakage, not on a timed edge
.ends bs_inv_pin

.subckt bs_inv_long a y vdd vss
xn y a vss vss sg13_lv_nmos w=0.3u l=0.13u $ four decoder inputs over the column height
xp y a vdd vdd sg13_lv_pmos w=0.6u l=0.25u $ long for leakage, address settles by 10 ns
.ends bs_inv_long

.subckt bs_inv_strip a y vdd vss
xn y a vss vss sg13_lv_nmos w=0.3u l=0.13u $ two strip gates
xp y a vdd vdd sg13_lv_pmos w=0.6u l=0.18u $ off at rest under pre_n, slightly long for leakage
.ends bs_inv_strip

.subckt bs_inv_bus a y vdd vss
xn y a vss vss sg13_lv_nmos w=0.6u l=0.13u $ lower data and strip gates
xp y a vdd vdd sg13_lv_pmos w=1.2u l=0.18u $ slightly long for leakage
.ends bs_inv_bus

.subckt bs_inv_wide a y vdd vss
xn y a vss vss sg13_lv_nmos w=1.2u l=0.13u $ a line along the data row and its 16 gates
xp y a vdd vdd sg13_lv_pmos w=2.4u l=0.18u $ slightly long for leakage
.ends bs_inv_wide

.subckt bs_nand2 a b y vdd vss
xna mid a vss vss sg13_lv_nmos w=0.3u l=0.13u $ two-high stack
xnb y b mid vss sg13_lv_nmos w=0.3u l=0.13u $ two-high stack
xpa y a vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ parallel pull-up
xpb y b vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ parallel pull-up
.ends bs_nand2

.subckt bs_nor2_address a b y vdd vss
xna y a vss vss sg13_lv_nmos w=0.3u l=0.13u $ returns a deselected bank's line quickly
xnb y b vss vss sg13_lv_nmos w=0.3u l=0.13u
xpa mid a vdd vdd sg13_lv_pmos w=0.6u l=0.18u $ stacked, up to 45 fF of line by 10 ns
xpb y b mid vdd sg13_lv_pmos w=0.6u l=0.18u $ stacked, off at rest in three banks
.ends bs_nor2_address

* wl_en is the upper device of each stack, so the stack node is already low when it rises.
* Banks 0 and 1 sit within 20 fF of line, banks 2 and 3 within 45 fF.
.subckt bs_nand2_near a b y vdd vss
xna1 y a mid1 vss sg13_lv_nmos w=0.4u l=0.13u $ timed fall
xnb1 mid1 b vss vss sg13_lv_nmos w=0.4u l=0.13u $ bank decode, settled before wl_en
xna2 y a mid2 vss sg13_lv_nmos w=0.4u l=0.13u $ timed fall
xnb2 mid2 b vss vss sg13_lv_nmos w=0.4u l=0.13u $ bank decode
xpa y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ word-line fall follows wl_en
xpb y b vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ idle bank only
.ends bs_nand2_near

.subckt bs_inv_near a y vdd vss
xn y a vss vss sg13_lv_nmos w=1.2u l=0.13u $ word-line fall follows wl_en
xp y a vdd vdd sg13_lv_pmos w=4.0u l=0.13u $ up to 20 fF of line and the decoder's input
.ends bs_inv_near

.subckt bs_nand2_far a b y vdd vss
xna1 y a mid1 vss sg13_lv_nmos w=0.6u l=0.13u $ timed fall
xnb1 mid1 b vss vss sg13_lv_nmos w=0.6u l=0.13u $ bank decode, settled before wl_en
xna2 y a mid2 vss sg13_lv_nmos w=0.6u l=0.13u $ timed fall
xnb2 mid2 b vss vss sg13_lv_nmos w=0.6u l=0.13u $ bank decode
xna3 y a mid3 vss sg13_lv_nmos w=0.6u l=0.13u $ timed fall
xnb3 mid3 b vss vss sg13_lv_nmos w=0.6u l=0.13u $ bank decode
xpa y a vdd vdd sg13_lv_pmos w=1.05u l=0.13u $ word-line fall follows wl_en
xpb y b vdd vdd sg13_lv_pmos w=1.05u l=0.13u $ idle bank only
.ends bs_nand2_far

.subckt bs_inv_far a y vdd vss
xn y a vss vss sg13_lv_nmos w=3.6u l=0.13u $ word-line fall follows wl_en
xp y a vdd vdd sg13_lv_pmos w=12.0u l=0.13u $ up to 45 fF of line and the decoder's input
.ends bs_inv_far

* Drives a strip's control line and its 16 input pairs. The stacked NMOS are off at rest.
.subckt bs_nand2_strip a b y vdd vss
xna mid a vss vss sg13_lv_nmos w=0.6u l=0.13u $ two-high stack, off at rest, pre_n falls into 60 fF
xnb y b mid vss sg13_lv_nmos w=0.6u l=0.13u $ two-high stack
xpa y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ on at rest
xpb y b vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ idle strip, holds pre_n high
.ends bs_nand2_strip

.subckt bs_nor2_strip a b y vdd vss
xna y a vss vss sg13_lv_nmos w=0.6u l=0.13u $ idle strip only
xnb y b vss vss sg13_lv_nmos w=0.6u l=0.13u $ on at rest
xpa1 mid1 a vdd vdd sg13_lv_pmos w=0.75u l=0.13u $ stacked, 75 fF within 1 ns at ss
xpb1 y b mid1 vdd sg13_lv_pmos w=0.75u l=0.13u $ stacked, off at rest
xpa2 mid2 a vdd vdd sg13_lv_pmos w=0.75u l=0.13u $ stacked
xpb2 y b mid2 vdd sg13_lv_pmos w=0.75u l=0.13u $ stacked, off at rest
.ends bs_nor2_strip

* One data bit: d pair into both strips, the lower strip's d gated by a5, and the q multiplexer
* as three NAND2.
.subckt bs_bit d a5_b select select_b q_upper q_lower d_upper d_lower q vdd vss
xd_in_n d_b d vss vss sg13_lv_nmos w=0.15u l=0.13u $ minimum
xd_in_p d_b d vdd vdd sg13_lv_pmos w=0.15u l=0.25u $ d is static at rest, long for leakage
xd_up_n d_upper d_b vss vss sg13_lv_nmos w=0.15u l=0.13u $ one col_io input and the strip wire
xd_up_p d_upper d_b vdd vdd sg13_lv_pmos w=0.3u l=0.25u $ long for leakage, d settles by 5 ns
xd_lower a5_b d_b d_lower vdd vss bs_nor2_data
xq_upper select_b q_upper q_upper_b vdd vss bs_nand2
xq_lower select q_lower q_lower_b vdd vss bs_nand2
xq q_upper_b q_lower_b q vdd vss bs_nand2
.ends bs_bit

.subckt bs_nor2_data a b y vdd vss
xna y a vss vss sg13_lv_nmos w=0.15u l=0.13u $ holds the lower line low on upper cycles
xnb y b vss vss sg13_lv_nmos w=0.15u l=0.13u $ minimum
xpa mid a vdd vdd sg13_lv_pmos w=0.8u l=0.18u $ stacked, 50 fF of line and its wiring by 4 ns
xpb y b mid vdd sg13_lv_pmos w=0.8u l=0.18u $ stacked, off at rest with either d
.ends bs_nor2_data
