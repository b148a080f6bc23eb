leakage: off-current of the lv devices against W and L
* Characterisation deck, not a specification row: it has no [[spec]] row and gates nothing.
* Off-current of one device of sg13_lv_nmos and sg13_lv_pmos, Vgs = 0, |Vds| = VDD, body tied
* to the source, measured at the drain (channel, junction and gate-drain leakage together).
* Run it at the locked ff corner (1.32 V, 85 C):
*   signoff sim signoff/tile.toml leakage --corner ff
* Every device has its own 0 V ammeter in its drain, so one operating point gives the whole grid.
* Devices are named xnIJ / xpIJ, I the row of W and J the column of L below.
*   W (um): 0.15 0.3 0.5 1.0     L (um): 0.13 0.18 0.25 0.35 0.5

vdd vdd 0 {vdd}

* W = 0.15 um
vdn00 vdd dn00 0
xn00 dn00 0 0 0 sg13_lv_nmos w=0.15u l=0.13u
vdp00 dp00 0 0
xp00 dp00 vdd vdd vdd sg13_lv_pmos w=0.15u l=0.13u
vdn01 vdd dn01 0
xn01 dn01 0 0 0 sg13_lv_nmos w=0.15u l=0.18u
vdp01 dp01 0 0
xp01 dp01 vdd vdd vdd sg13_lv_pmos w=0.15u l=0.18u
vdn02 vdd dn02 0
xn02 dn02 0 0 0 sg13_lv_nmos w=0.15u l=0.25u
vdp02 dp02 0 0
xp02 dp02 vdd vdd vdd sg13_lv_pmos w=0.15u l=0.25u
vdn03 vdd dn03 0
xn03 dn03 0 0 0 sg13_lv_nmos w=0.15u l=0.35u
vdp03 dp03 0 0
xp03 dp03 vdd vdd vdd sg13_lv_pmos w=0.15u l=0.35u
vdn04 vdd dn04 0
xn04 dn04 0 0 0 sg13_lv_nmos w=0.15u l=0.5u
vdp04 dp04 0 0
xp04 dp04 vdd vdd vdd sg13_lv_pmos w=0.15u l=0.5u
* W = 0.3 um
vdn10 vdd dn10 0
xn10 dn10 0 0 0 sg13_lv_nmos w=0.3u l=0.13u
vdp10 dp10 0 0
xp10 dp10 vdd vdd vdd sg13_lv_pmos w=0.3u l=0.13u
vdn11 vdd dn11 0
xn11 dn11 0 0 0 sg13_lv_nmos w=0.3u l=0.18u
vdp11 dp11 0 0
xp11 dp11 vdd vdd vdd sg13_lv_pmos w=0.3u l=0.18u
vdn12 vdd dn12 0
xn12 dn12 0 0 0 sg13_lv_nmos w=0.3u l=0.25u
vdp12 dp12 0 0
xp12 dp12 vdd vdd vdd sg13_lv_pmos w=0.3u l=0.25u
vdn13 vdd dn13 0
xn13 dn13 0 0 0 sg13_lv_nmos w=0.3u l=0.35u
vdp13 dp13 0 0
xp13 dp13 vdd vdd vdd sg13_lv_pmos w=0.3u l=0.35u
vdn14 vdd dn14 0
xn14 dn14 0 0 0 sg13_lv_nmos w=0.3u l=0.5u
vdp14 dp14 0 0
xp14 dp14 vdd vdd vdd sg13_lv_pmos w=0.3u l=0.5u
* W = 0.5 um
vdn20 vdd dn20 0
xn20 dn20 0 0 0 sg13_lv_nmos w=0.5u l=0.13u
vdp20 dp20 0 0
xp20 dp20 vdd vdd vdd sg13_lv_pmos w=0.5u l=0.13u
vdn21 vdd dn21 0
xn21 dn21 0 0 0 sg13_lv_nmos w=0.5u l=0.18u
vdp21 dp21 0 0
xp21 dp21 vdd vdd vdd sg13_lv_pmos w=0.5u l=0.18u
vdn22 vdd dn22 0
xn22 dn22 0 0 0 sg13_lv_nmos w=0.5u l=0.25u
vdp22 dp22 0 0
xp22 dp22 vdd vdd vdd sg13_lv_pmos w=0.5u l=0.25u
vdn23 vdd dn23 0
xn23 dn23 0 0 0 sg13_lv_nmos w=0.5u l=0.35u
vdp23 dp23 0 0
xp23 dp23 vdd vdd vdd sg13_lv_pmos w=0.5u l=0.35u
vdn24 vdd dn24 0
xn24 dn24 0 0 0 sg13_lv_nmos w=0.5u l=0.5u
vdp24 dp24 0 0
xp24 dp24 vdd vdd vdd sg13_lv_pmos w=0.5u l=0.5u
* W = 1.0 um
vdn30 vdd dn30 0
xn30 dn30 0 0 0 sg13_lv_nmos w=1.0u l=0.13u
vdp30 dp30 0 0
xp30 dp30 vdd vdd vdd sg13_lv_pmos w=1.0u l=0.13u
vdn31 vdd dn31 0
xn31 dn31 0 0 0 sg13_lv_nmos w=1.0u l=0.18u
vdp31 dp31 0 0
xp31 dp31 vdd vdd vdd sg13_lv_pmos w=1.0u l=0.18u
vdn32 vdd dn32 0
xn32 dn32 0 0 0 sg13_lv_nmos w=1.0u l=0.25u
vdp32 dp32 0 0
xp32 dp32 vdd vdd vdd sg13_lv_pmos w=1.0u l=0.25u
vdn33 vdd dn33 0
xn33 dn33 0 0 0 sg13_lv_nmos w=1.0u l=0.35u
vdp33 dp33 0 0
xp33 dp33 vdd vdd vdd sg13_lv_pmos w=1.0u l=0.35u
vdn34 vdd dn34 0
xn34 dn34 0 0 0 sg13_lv_nmos w=1.0u l=0.5u
vdp34 dp34 0 0
xp34 dp34 vdd vdd vdd sg13_lv_pmos w=1.0u l=0.5u

.control
op
* off-current in pA, one decimal; the PMOS current flows out of its drain into the ammeter
let in00 = floor(1e13*abs(vdn00#branch)+0.5)/10
let un00 = floor(1e13*abs(vdn00#branch)/0.15+0.5)/10
let in01 = floor(1e13*abs(vdn01#branch)+0.5)/10
let un01 = floor(1e13*abs(vdn01#branch)/0.15+0.5)/10
let in02 = floor(1e13*abs(vdn02#branch)+0.5)/10
let un02 = floor(1e13*abs(vdn02#branch)/0.15+0.5)/10
let in03 = floor(1e13*abs(vdn03#branch)+0.5)/10
let un03 = floor(1e13*abs(vdn03#branch)/0.15+0.5)/10
let in04 = floor(1e13*abs(vdn04#branch)+0.5)/10
let un04 = floor(1e13*abs(vdn04#branch)/0.15+0.5)/10
let in10 = floor(1e13*abs(vdn10#branch)+0.5)/10
let un10 = floor(1e13*abs(vdn10#branch)/0.3+0.5)/10
let in11 = floor(1e13*abs(vdn11#branch)+0.5)/10
let un11 = floor(1e13*abs(vdn11#branch)/0.3+0.5)/10
let in12 = floor(1e13*abs(vdn12#branch)+0.5)/10
let un12 = floor(1e13*abs(vdn12#branch)/0.3+0.5)/10
let in13 = floor(1e13*abs(vdn13#branch)+0.5)/10
let un13 = floor(1e13*abs(vdn13#branch)/0.3+0.5)/10
let in14 = floor(1e13*abs(vdn14#branch)+0.5)/10
let un14 = floor(1e13*abs(vdn14#branch)/0.3+0.5)/10
let in20 = floor(1e13*abs(vdn20#branch)+0.5)/10
let un20 = floor(1e13*abs(vdn20#branch)/0.5+0.5)/10
let in21 = floor(1e13*abs(vdn21#branch)+0.5)/10
let un21 = floor(1e13*abs(vdn21#branch)/0.5+0.5)/10
let in22 = floor(1e13*abs(vdn22#branch)+0.5)/10
let un22 = floor(1e13*abs(vdn22#branch)/0.5+0.5)/10
let in23 = floor(1e13*abs(vdn23#branch)+0.5)/10
let un23 = floor(1e13*abs(vdn23#branch)/0.5+0.5)/10
let in24 = floor(1e13*abs(vdn24#branch)+0.5)/10
let un24 = floor(1e13*abs(vdn24#branch)/0.5+0.5)/10
let in30 = floor(1e13*abs(vdn30#branch)+0.5)/10
let un30 = floor(1e13*abs(vdn30#branch)/1.0+0.5)/10
let in31 = floor(1e13*abs(vdn31#branch)+0.5)/10
let un31 = floor(1e13*abs(vdn31#branch)/1.0+0.5)/10
let in32 = floor(1e13*abs(vdn32#branch)+0.5)/10
let un32 = floor(1e13*abs(vdn32#branch)/1.0+0.5)/10
let in33 = floor(1e13*abs(vdn33#branch)+0.5)/10
let un33 = floor(1e13*abs(vdn33#branch)/1.0+0.5)/10
let in34 = floor(1e13*abs(vdn34#branch)+0.5)/10
let un34 = floor(1e13*abs(vdn34#branch)/1.0+0.5)/10
let ip00 = floor(1e13*abs(vdp00#branch)+0.5)/10
let up00 = floor(1e13*abs(vdp00#branch)/0.15+0.5)/10
let ip01 = floor(1e13*abs(vdp01#branch)+0.5)/10
let up01 = floor(1e13*abs(vdp01#branch)/0.15+0.5)/10
let ip02 = floor(1e13*abs(vdp02#branch)+0.5)/10
let up02 = floor(1e13*abs(vdp02#branch)/0.15+0.5)/10
let ip03 = floor(1e13*abs(vdp03#branch)+0.5)/10
let up03 = floor(1e13*abs(vdp03#branch)/0.15+0.5)/10
let ip04 = floor(1e13*abs(vdp04#branch)+0.5)/10
let up04 = floor(1e13*abs(vdp04#branch)/0.15+0.5)/10
let ip10 = floor(1e13*abs(vdp10#branch)+0.5)/10
let up10 = floor(1e13*abs(vdp10#branch)/0.3+0.5)/10
let ip11 = floor(1e13*abs(vdp11#branch)+0.5)/10
let up11 = floor(1e13*abs(vdp11#branch)/0.3+0.5)/10
let ip12 = floor(1e13*abs(vdp12#branch)+0.5)/10
let up12 = floor(1e13*abs(vdp12#branch)/0.3+0.5)/10
let ip13 = floor(1e13*abs(vdp13#branch)+0.5)/10
let up13 = floor(1e13*abs(vdp13#branch)/0.3+0.5)/10
let ip14 = floor(1e13*abs(vdp14#branch)+0.5)/10
let up14 = floor(1e13*abs(vdp14#branch)/0.3+0.5)/10
let ip20 = floor(1e13*abs(vdp20#branch)+0.5)/10
let up20 = floor(1e13*abs(vdp20#branch)/0.5+0.5)/10
let ip21 = floor(1e13*abs(vdp21#branch)+0.5)/10
let up21 = floor(1e13*abs(vdp21#branch)/0.5+0.5)/10
let ip22 = floor(1e13*abs(vdp22#branch)+0.5)/10
let up22 = floor(1e13*abs(vdp22#branch)/0.5+0.5)/10
let ip23 = floor(1e13*abs(vdp23#branch)+0.5)/10
let up23 = floor(1e13*abs(vdp23#branch)/0.5+0.5)/10
let ip24 = floor(1e13*abs(vdp24#branch)+0.5)/10
let up24 = floor(1e13*abs(vdp24#branch)/0.5+0.5)/10
let ip30 = floor(1e13*abs(vdp30#branch)+0.5)/10
let up30 = floor(1e13*abs(vdp30#branch)/1.0+0.5)/10
let ip31 = floor(1e13*abs(vdp31#branch)+0.5)/10
let up31 = floor(1e13*abs(vdp31#branch)/1.0+0.5)/10
let ip32 = floor(1e13*abs(vdp32#branch)+0.5)/10
let up32 = floor(1e13*abs(vdp32#branch)/1.0+0.5)/10
let ip33 = floor(1e13*abs(vdp33#branch)+0.5)/10
let up33 = floor(1e13*abs(vdp33#branch)/1.0+0.5)/10
let ip34 = floor(1e13*abs(vdp34#branch)+0.5)/10
let up34 = floor(1e13*abs(vdp34#branch)/1.0+0.5)/10
echo
echo "sg13_lv_nmos off-current per device (pA), Vgs = 0, |Vds| = VDD"
echo "  W um  |  L = 0.13   0.18   0.25   0.35   0.5 um"
echo "  0.15  | $&in00  $&in01  $&in02  $&in03  $&in04"
echo "  0.3   | $&in10  $&in11  $&in12  $&in13  $&in14"
echo "  0.5   | $&in20  $&in21  $&in22  $&in23  $&in24"
echo "  1.0   | $&in30  $&in31  $&in32  $&in33  $&in34"
echo "sg13_lv_nmos off-current per um of W (pA/um)"
echo "  W um  |  L = 0.13   0.18   0.25   0.35   0.5 um"
echo "  0.15  | $&un00  $&un01  $&un02  $&un03  $&un04"
echo "  0.3   | $&un10  $&un11  $&un12  $&un13  $&un14"
echo "  0.5   | $&un20  $&un21  $&un22  $&un23  $&un24"
echo "  1.0   | $&un30  $&un31  $&un32  $&un33  $&un34"
echo
echo "sg13_lv_pmos off-current per device (pA), Vgs = 0, |Vds| = VDD"
echo "  W um  |  L = 0.13   0.18   0.25   0.35   0.5 um"
echo "  0.15  | $&ip00  $&ip01  $&ip02  $&ip03  $&ip04"
echo "  0.3   | $&ip10  $&ip11  $&ip12  $&ip13  $&ip14"
echo "  0.5   | $&ip20  $&ip21  $&ip22  $&ip23  $&ip24"
echo "  1.0   | $&ip30  $&ip31  $&ip32  $&ip33  $&ip34"
echo "sg13_lv_pmos off-current per um of W (pA/um)"
echo "  W um  |  L = 0.13   0.18   0.25   0.35   0.5 um"
echo "  0.15  | $&up00  $&up01  $&up02  $&up03  $&up04"
echo "  0.3   | $&up10  $&up11  $&up12  $&up13  $&up14"
echo "  0.5   | $&up20  $&up21  $&up22  $&up23  $&up24"
echo "  1.0   | $&up30  $&up31  $&up32  $&up33  $&up34"
echo
* Figures (no row judges them): minimum size, per um at minimum size, and the longest L at minimum W
echo "nmos_ioff_min_pa = $&in00"
echo "nmos_ioff_min_pa_per_um = $&un00"
echo "nmos_ioff_w1_pa_per_um = $&un30"
echo "nmos_ioff_l0p5_pa = $&in04"
let rn = floor(100*in04/in00+0.5)/100
echo "nmos_l0p5_over_lmin = $&rn"
echo "pmos_ioff_min_pa = $&ip00"
echo "pmos_ioff_min_pa_per_um = $&up00"
echo "pmos_ioff_w1_pa_per_um = $&up30"
echo "pmos_ioff_l0p5_pa = $&ip04"
let rp = floor(100*ip04/ip00+0.5)/100
echo "pmos_l0p5_over_lmin = $&rp"
.endc
.end
