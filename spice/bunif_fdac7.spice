* 7-tap F DAC
.subckt bunif_fdac7 t0 t1 t2 t3 t4 t5 t6 t0b t1b t2b t3b t4b t5b t6b xp xn vrefp vrefn vdd vss params: scale=1

* The taps swing 56 mV times scale about vcm instead of 0.35 V. At full swing
* F1's 2-unit taps would be 2.25 Mohm strings several mm long, whose own RC
* (about 90 ns) smears the pulses and whose capacitance loads the virtual
* grounds. At 56 mV every tap is at most 360 kohm, the size of Bunif's taps.
* F2 must carry about 3 times F1's current (k1*k2 over k1 through R12), and
* takes it from a larger swing on the same taps, because 3 times the
* conductance on v2 moved resonator 2's notch 1.2% below resonator 1's at tt.

* Each tap side is an inverter between vrefp and vrefn, as in the Fc DAC, a
* divider and the string. The divider's upper arm Ru runs from the inverter to
* the string's start d, and its lower arm from d to the tap's midpoint m,
* which rests at vcm because the two sides always sit at opposite rails. The
* divider sets the level to 0.35 V times Rl/(Ru+Rl), which is 0.16*scale, and
* its Thevenin resistance Ru||Rl is part of the tap's 720 kohm over units, so
* the string is that much shorter. Resistor corners cancel in the ratio.
* Every arm that ends on an inverter is drawn short by the inverter's
* on-resistance at tt, whose spread over the corners stays under 0.4% of Ru up
* to scale 3.

* Taps 0 and 6 take their lower arm Rx to the other side's inverter instead
* of m. Their level is then 0.35 V times (Rx-Ru)/(Rx+Ru), with Rx/Ru equal to
* (1+0.16*scale)/(1-0.16*scale), and Ru falls from 225 to 62 kohm at scale 1.
* Behind a 225 kohm arm the 324 kohm string's current stood 1.3% short of its
* final value half a cycle after the edge at tt, against 0.5% behind 62 kohm.

* Below scale 1, which only the fit's impulse runs use, taps 1 to 5 keep the
* upper arm of scale 1 and give up Thevenin resistance to the string instead.
* An upper arm of 40 kohm over 0.16*scale grew to 833 kohm at scale 0.3, whose
* own RC left F1's taps up to 16% short half a cycle after the edge.

* rail inverters
* The PMOS wells sit on vrefp, so body effect does not cut the 0.75 V drive.
xmp0h u0h t0b vrefp vrefp sg13_lv_pmos w=24u l=0.13u ng=8 ; Ron 189 ohm at tt, 139 to 272 over the corners, for the short arms
xmn0h u0h t0b vrefn vss sg13_lv_nmos w=4u l=0.13u ng=4 ; matches the PMOS Ron at tt
xmp0l u0l t0 vrefp vrefp sg13_lv_pmos w=24u l=0.13u ng=8 ; same as tap 0
xmn0l u0l t0 vrefn vss sg13_lv_nmos w=4u l=0.13u ng=4 ; same as tap 0
xmp1h u1h t1b vrefp vrefp sg13_lv_pmos w=12u l=0.13u ng=4 ; Ron 378 ohm at tt, half the width for Ru of 100 kohm and more
xmn1h u1h t1b vrefn vss sg13_lv_nmos w=2u l=0.13u ng=2 ; matches the PMOS Ron at tt
xmp1l u1l t1 vrefp vrefp sg13_lv_pmos w=12u l=0.13u ng=4 ; same as tap 1
xmn1l u1l t1 vrefn vss sg13_lv_nmos w=2u l=0.13u ng=2 ; same as tap 1
xmp2h u2h t2b vrefp vrefp sg13_lv_pmos w=24u l=0.13u ng=8 ; same as tap 0
xmn2h u2h t2b vrefn vss sg13_lv_nmos w=4u l=0.13u ng=4 ; same as tap 0
xmp2l u2l t2 vrefp vrefp sg13_lv_pmos w=24u l=0.13u ng=8 ; same as tap 0
xmn2l u2l t2 vrefn vss sg13_lv_nmos w=4u l=0.13u ng=4 ; same as tap 0
xmp3h u3h t3b vrefp vrefp sg13_lv_pmos w=24u l=0.13u ng=8 ; same as tap 0
xmn3h u3h t3b vrefn vss sg13_lv_nmos w=4u l=0.13u ng=4 ; same as tap 0
xmp3l u3l t3 vrefp vrefp sg13_lv_pmos w=24u l=0.13u ng=8 ; same as tap 0
xmn3l u3l t3 vrefn vss sg13_lv_nmos w=4u l=0.13u ng=4 ; same as tap 0
xmp4h u4h t4b vrefp vrefp sg13_lv_pmos w=24u l=0.13u ng=8 ; same as tap 0
xmn4h u4h t4b vrefn vss sg13_lv_nmos w=4u l=0.13u ng=4 ; same as tap 0
xmp4l u4l t4 vrefp vrefp sg13_lv_pmos w=24u l=0.13u ng=8 ; same as tap 0
xmn4l u4l t4 vrefn vss sg13_lv_nmos w=4u l=0.13u ng=4 ; same as tap 0
xmp5h u5h t5b vrefp vrefp sg13_lv_pmos w=12u l=0.13u ng=4 ; same as tap 1
xmn5h u5h t5b vrefn vss sg13_lv_nmos w=2u l=0.13u ng=2 ; same as tap 1
xmp5l u5l t5 vrefp vrefp sg13_lv_pmos w=12u l=0.13u ng=4 ; same as tap 1
xmn5l u5l t5 vrefn vss sg13_lv_nmos w=2u l=0.13u ng=2 ; same as tap 1
xmp6h u6h t6b vrefp vrefp sg13_lv_pmos w=24u l=0.13u ng=8 ; same as tap 0
xmn6h u6h t6b vrefn vss sg13_lv_nmos w=4u l=0.13u ng=4 ; same as tap 0
xmp6l u6l t6 vrefp vrefp sg13_lv_pmos w=24u l=0.13u ng=8 ; same as tap 0
xmn6l u6l t6 vrefn vss sg13_lv_nmos w=4u l=0.13u ng=4 ; same as tap 0

* dividers
* Every length carries 140 ohm of heads, as in every string here. Long upper
* arms are split in equal segments to spread their RC.
* tap 0, 36 kohm Thevenin, lower arms to the other side
xru0h_1 u0h d0h vss rppd w=0.5u l={(36000*(1+1/((1+0.16*scale)/(1-0.16*scale)))-189-140)/507.8*1u} b=0
xrx0h_1 d0h rx0h_1 vss rppd w=0.5u l={((36000*(1+((1+0.16*scale)/(1-0.16*scale)))-189)/2-140)/507.8*1u} b=0
xrx0h_2 rx0h_1 u0l vss rppd w=0.5u l={((36000*(1+((1+0.16*scale)/(1-0.16*scale)))-189)/2-140)/507.8*1u} b=0
xru0l_1 u0l d0l vss rppd w=0.5u l={(36000*(1+1/((1+0.16*scale)/(1-0.16*scale)))-189-140)/507.8*1u} b=0
xrx0l_1 d0l rx0l_1 vss rppd w=0.5u l={((36000*(1+((1+0.16*scale)/(1-0.16*scale)))-189)/2-140)/507.8*1u} b=0
xrx0l_2 rx0l_1 u0h vss rppd w=0.5u l={((36000*(1+((1+0.16*scale)/(1-0.16*scale)))-189)/2-140)/507.8*1u} b=0
* tap 1, 40 kohm Thevenin
xru1h_1 u1h ru1h_1 vss rppd w=0.5u l={((40000*min(scale,1)/(0.16*scale)-378)/3-140)/507.8*1u} b=0
xru1h_2 ru1h_1 ru1h_2 vss rppd w=0.5u l={((40000*min(scale,1)/(0.16*scale)-378)/3-140)/507.8*1u} b=0
xru1h_3 ru1h_2 d1h vss rppd w=0.5u l={((40000*min(scale,1)/(0.16*scale)-378)/3-140)/507.8*1u} b=0
xrl1h d1h m1 vss rppd w=0.5u l={(40000*min(scale,1)/(1-0.16*scale)-140)/507.8*1u} b=0
xru1l_1 u1l ru1l_1 vss rppd w=0.5u l={((40000*min(scale,1)/(0.16*scale)-378)/3-140)/507.8*1u} b=0
xru1l_2 ru1l_1 ru1l_2 vss rppd w=0.5u l={((40000*min(scale,1)/(0.16*scale)-378)/3-140)/507.8*1u} b=0
xru1l_3 ru1l_2 d1l vss rppd w=0.5u l={((40000*min(scale,1)/(0.16*scale)-378)/3-140)/507.8*1u} b=0
xrl1l d1l m1 vss rppd w=0.5u l={(40000*min(scale,1)/(1-0.16*scale)-140)/507.8*1u} b=0
* tap 2, 20 kohm Thevenin
xru2h_1 u2h ru2h_1 vss rppd w=0.5u l={((20000*min(scale,1)/(0.16*scale)-189)/2-140)/507.8*1u} b=0
xru2h_2 ru2h_1 d2h vss rppd w=0.5u l={((20000*min(scale,1)/(0.16*scale)-189)/2-140)/507.8*1u} b=0
xrl2h d2h m2 vss rppd w=0.5u l={(20000*min(scale,1)/(1-0.16*scale)-140)/507.8*1u} b=0
xru2l_1 u2l ru2l_1 vss rppd w=0.5u l={((20000*min(scale,1)/(0.16*scale)-189)/2-140)/507.8*1u} b=0
xru2l_2 ru2l_1 d2l vss rppd w=0.5u l={((20000*min(scale,1)/(0.16*scale)-189)/2-140)/507.8*1u} b=0
xrl2l d2l m2 vss rppd w=0.5u l={(20000*min(scale,1)/(1-0.16*scale)-140)/507.8*1u} b=0
* tap 3, 18 kohm Thevenin
xru3h_1 u3h ru3h_1 vss rppd w=0.5u l={((18000*min(scale,1)/(0.16*scale)-189)/2-140)/507.8*1u} b=0
xru3h_2 ru3h_1 d3h vss rppd w=0.5u l={((18000*min(scale,1)/(0.16*scale)-189)/2-140)/507.8*1u} b=0
xrl3h d3h m3 vss rppd w=0.5u l={(18000*min(scale,1)/(1-0.16*scale)-140)/507.8*1u} b=0
xru3l_1 u3l ru3l_1 vss rppd w=0.5u l={((18000*min(scale,1)/(0.16*scale)-189)/2-140)/507.8*1u} b=0
xru3l_2 ru3l_1 d3l vss rppd w=0.5u l={((18000*min(scale,1)/(0.16*scale)-189)/2-140)/507.8*1u} b=0
xrl3l d3l m3 vss rppd w=0.5u l={(18000*min(scale,1)/(1-0.16*scale)-140)/507.8*1u} b=0
* tap 4, 20 kohm Thevenin
xru4h_1 u4h ru4h_1 vss rppd w=0.5u l={((20000*min(scale,1)/(0.16*scale)-189)/2-140)/507.8*1u} b=0
xru4h_2 ru4h_1 d4h vss rppd w=0.5u l={((20000*min(scale,1)/(0.16*scale)-189)/2-140)/507.8*1u} b=0
xrl4h d4h m4 vss rppd w=0.5u l={(20000*min(scale,1)/(1-0.16*scale)-140)/507.8*1u} b=0
xru4l_1 u4l ru4l_1 vss rppd w=0.5u l={((20000*min(scale,1)/(0.16*scale)-189)/2-140)/507.8*1u} b=0
xru4l_2 ru4l_1 d4l vss rppd w=0.5u l={((20000*min(scale,1)/(0.16*scale)-189)/2-140)/507.8*1u} b=0
xrl4l d4l m4 vss rppd w=0.5u l={(20000*min(scale,1)/(1-0.16*scale)-140)/507.8*1u} b=0
* tap 5, 40 kohm Thevenin
xru5h_1 u5h ru5h_1 vss rppd w=0.5u l={((40000*min(scale,1)/(0.16*scale)-378)/3-140)/507.8*1u} b=0
xru5h_2 ru5h_1 ru5h_2 vss rppd w=0.5u l={((40000*min(scale,1)/(0.16*scale)-378)/3-140)/507.8*1u} b=0
xru5h_3 ru5h_2 d5h vss rppd w=0.5u l={((40000*min(scale,1)/(0.16*scale)-378)/3-140)/507.8*1u} b=0
xrl5h d5h m5 vss rppd w=0.5u l={(40000*min(scale,1)/(1-0.16*scale)-140)/507.8*1u} b=0
xru5l_1 u5l ru5l_1 vss rppd w=0.5u l={((40000*min(scale,1)/(0.16*scale)-378)/3-140)/507.8*1u} b=0
xru5l_2 ru5l_1 ru5l_2 vss rppd w=0.5u l={((40000*min(scale,1)/(0.16*scale)-378)/3-140)/507.8*1u} b=0
xru5l_3 ru5l_2 d5l vss rppd w=0.5u l={((40000*min(scale,1)/(0.16*scale)-378)/3-140)/507.8*1u} b=0
xrl5l d5l m5 vss rppd w=0.5u l={(40000*min(scale,1)/(1-0.16*scale)-140)/507.8*1u} b=0
* tap 6, 36 kohm Thevenin, lower arms to the other side
xru6h_1 u6h d6h vss rppd w=0.5u l={(36000*(1+1/((1+0.16*scale)/(1-0.16*scale)))-189-140)/507.8*1u} b=0
xrx6h_1 d6h rx6h_1 vss rppd w=0.5u l={((36000*(1+((1+0.16*scale)/(1-0.16*scale)))-189)/2-140)/507.8*1u} b=0
xrx6h_2 rx6h_1 u6l vss rppd w=0.5u l={((36000*(1+((1+0.16*scale)/(1-0.16*scale)))-189)/2-140)/507.8*1u} b=0
xru6l_1 u6l d6l vss rppd w=0.5u l={(36000*(1+1/((1+0.16*scale)/(1-0.16*scale)))-189-140)/507.8*1u} b=0
xrx6l_1 d6l rx6l_1 vss rppd w=0.5u l={((36000*(1+((1+0.16*scale)/(1-0.16*scale)))-189)/2-140)/507.8*1u} b=0
xrx6l_2 rx6l_1 u6h vss rppd w=0.5u l={((36000*(1+((1+0.16*scale)/(1-0.16*scale)))-189)/2-140)/507.8*1u} b=0

* tap strings
* A positive tap runs its h string to xp and its l string to xn, a negative tap
* the other way round. Each string is 720 kohm over its unit count less the
* divider's Thevenin resistance, cut into segments of 70 to 105 kohm to keep
* the string's RC.
* tap 0, 2 units, positive
xr0p_1 d0h r0p_1 vss rppd w=0.5u l=159.24u b=0 ; 81.0 kohm
xr0p_2 r0p_1 r0p_2 vss rppd w=0.5u l=159.24u b=0
xr0p_3 r0p_2 r0p_3 vss rppd w=0.5u l=159.24u b=0
xr0p_4 r0p_3 xp vss rppd w=0.5u l=159.24u b=0
xr0n_1 d0l r0n_1 vss rppd w=0.5u l=159.24u b=0
xr0n_2 r0n_1 r0n_2 vss rppd w=0.5u l=159.24u b=0
xr0n_3 r0n_2 r0n_3 vss rppd w=0.5u l=159.24u b=0
xr0n_4 r0n_3 xn vss rppd w=0.5u l=159.24u b=0
* tap 1, 5 units, negative
xr1p_1 d1l xp vss rppd w=0.5u l={(204.53+40000*(1-min(scale,1))/507.8)*1u} b=0 ; 104.0 kohm
xr1n_1 d1h xn vss rppd w=0.5u l={(204.53+40000*(1-min(scale,1))/507.8)*1u} b=0
* tap 2, 7 units, positive
xr2p_1 d2h xp vss rppd w=0.5u l={(162.89+20000*(1-min(scale,1))/507.8)*1u} b=0 ; 82.9 kohm
xr2n_1 d2l xn vss rppd w=0.5u l={(162.89+20000*(1-min(scale,1))/507.8)*1u} b=0
* tap 3, 8 units, negative
xr3p_1 d3l xp vss rppd w=0.5u l={(141.51+18000*(1-min(scale,1))/507.8)*1u} b=0 ; 72.0 kohm
xr3n_1 d3h xn vss rppd w=0.5u l={(141.51+18000*(1-min(scale,1))/507.8)*1u} b=0
* tap 4, 7 units, positive
xr4p_1 d4h xp vss rppd w=0.5u l={(162.89+20000*(1-min(scale,1))/507.8)*1u} b=0 ; 82.9 kohm
xr4n_1 d4l xn vss rppd w=0.5u l={(162.89+20000*(1-min(scale,1))/507.8)*1u} b=0
* tap 5, 5 units, negative
xr5p_1 d5l xp vss rppd w=0.5u l={(204.53+40000*(1-min(scale,1))/507.8)*1u} b=0 ; 104.0 kohm
xr5n_1 d5h xn vss rppd w=0.5u l={(204.53+40000*(1-min(scale,1))/507.8)*1u} b=0
* tap 6, 2 units, positive
xr6p_1 d6h r6p_1 vss rppd w=0.5u l=159.24u b=0 ; 81.0 kohm
xr6p_2 r6p_1 r6p_2 vss rppd w=0.5u l=159.24u b=0
xr6p_3 r6p_2 r6p_3 vss rppd w=0.5u l=159.24u b=0
xr6p_4 r6p_3 xp vss rppd w=0.5u l=159.24u b=0
xr6n_1 d6l r6n_1 vss rppd w=0.5u l=159.24u b=0
xr6n_2 r6n_1 r6n_2 vss rppd w=0.5u l=159.24u b=0
xr6n_3 r6n_2 r6n_3 vss rppd w=0.5u l=159.24u b=0
xr6n_4 r6n_3 xn vss rppd w=0.5u l=159.24u b=0
.ends bunif_fdac7
