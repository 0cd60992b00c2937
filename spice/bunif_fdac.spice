* F DAC
.subckt bunif_fdac t0 t1 t2 t3 t0b t1b t2b t3b xp xn vrefp vrefn vdd vss

* reference inverters
* The PMOS wells sit on vrefp, so body effect does not cut the 0.75 V drive.
xmp0h d0h t0b vrefp vrefp sg13_lv_pmos w=6u l=0.13u ng=2 ; 6u keeps Ron near 1 kohm at 0.75 V drive
xmn0h d0h t0b vrefn vss sg13_lv_nmos w=1u l=0.13u ng=1 ; 1u matches the PMOS Ron
xmp0l d0l t0 vrefp vrefp sg13_lv_pmos w=6u l=0.13u ng=2 ; 6u keeps Ron near 1 kohm at 0.75 V drive
xmn0l d0l t0 vrefn vss sg13_lv_nmos w=1u l=0.13u ng=1 ; 1u matches the PMOS Ron
xmp1h d1h t1b vrefp vrefp sg13_lv_pmos w=6u l=0.13u ng=2 ; same as tap 0
xmn1h d1h t1b vrefn vss sg13_lv_nmos w=1u l=0.13u ng=1 ; same as tap 0
xmp1l d1l t1 vrefp vrefp sg13_lv_pmos w=6u l=0.13u ng=2 ; same as tap 0
xmn1l d1l t1 vrefn vss sg13_lv_nmos w=1u l=0.13u ng=1 ; same as tap 0
xmp2h d2h t2b vrefp vrefp sg13_lv_pmos w=6u l=0.13u ng=2 ; same as tap 0
xmn2h d2h t2b vrefn vss sg13_lv_nmos w=1u l=0.13u ng=1 ; same as tap 0
xmp2l d2l t2 vrefp vrefp sg13_lv_pmos w=6u l=0.13u ng=2 ; same as tap 0
xmn2l d2l t2 vrefn vss sg13_lv_nmos w=1u l=0.13u ng=1 ; same as tap 0
xmp3h d3h t3b vrefp vrefp sg13_lv_pmos w=6u l=0.13u ng=2 ; same as tap 0
xmn3h d3h t3b vrefn vss sg13_lv_nmos w=1u l=0.13u ng=1 ; same as tap 0
xmp3l d3l t3 vrefp vrefp sg13_lv_pmos w=6u l=0.13u ng=2 ; same as tap 0
xmn3l d3l t3 vrefn vss sg13_lv_nmos w=1u l=0.13u ng=1 ; same as tap 0

* tap 0, positive
xr0p_1 d0h r0p_1 vss rppd w=0.5u l=27u b=0 ; 13.9 kohm unit, narrow for a short string delay
xr0p_2 r0p_1 r0p_2 vss rppd w=0.5u l=27u b=0 ; 13.9 kohm unit, narrow for a short string delay
xr0p_3 r0p_2 r0p_3 vss rppd w=0.5u l=27u b=0 ; 13.9 kohm unit, narrow for a short string delay
xr0p_4 r0p_3 r0p_4 vss rppd w=0.5u l=27u b=0 ; 13.9 kohm unit, narrow for a short string delay
xr0p_5 r0p_4 r0p_5 vss rppd w=0.5u l=27u b=0 ; 13.9 kohm unit, narrow for a short string delay
xr0p_6 r0p_5 r0p_6 vss rppd w=0.5u l=27u b=0 ; 13.9 kohm unit, narrow for a short string delay
xr0p_7 r0p_6 r0p_7 vss rppd w=0.5u l=27u b=0 ; 13.9 kohm unit, narrow for a short string delay
xr0p_8 r0p_7 r0p_8 vss rppd w=0.5u l=27u b=0 ; 13.9 kohm unit, narrow for a short string delay
xr0p_9 r0p_8 r0p_9 vss rppd w=0.5u l=27u b=0 ; 13.9 kohm unit, narrow for a short string delay
xr0p_10 r0p_9 r0p_10 vss rppd w=0.5u l=27u b=0 ; 13.9 kohm unit, narrow for a short string delay
xr0p_11 r0p_10 r0p_11 vss rppd w=0.5u l=27u b=0 ; 13.9 kohm unit, narrow for a short string delay
xr0p_12 r0p_11 r0p_12 vss rppd w=0.5u l=27u b=0 ; 13.9 kohm unit, narrow for a short string delay
xr0p_13 r0p_12 r0p_13 vss rppd w=0.5u l=27u b=0 ; 13.9 kohm unit, narrow for a short string delay
xr0p_14 r0p_13 r0p_14 vss rppd w=0.5u l=27u b=0 ; 13.9 kohm unit, narrow for a short string delay
xr0p_15 r0p_14 r0p_15 vss rppd w=0.5u l=27u b=0 ; 13.9 kohm unit, narrow for a short string delay
xr0p_16 r0p_15 r0p_16 vss rppd w=0.5u l=27u b=0 ; 13.9 kohm unit, narrow for a short string delay
xr0p_17 r0p_16 r0p_17 vss rppd w=0.5u l=27u b=0 ; 13.9 kohm unit, narrow for a short string delay
xr0p_18 r0p_17 xp vss rppd w=0.5u l=27u b=0 ; 13.9 kohm unit, narrow for a short string delay
xr0n_1 d0l r0n_1 vss rppd w=0.5u l=27u b=0 ; 13.9 kohm unit, narrow for a short string delay
xr0n_2 r0n_1 r0n_2 vss rppd w=0.5u l=27u b=0 ; 13.9 kohm unit, narrow for a short string delay
xr0n_3 r0n_2 r0n_3 vss rppd w=0.5u l=27u b=0 ; 13.9 kohm unit, narrow for a short string delay
xr0n_4 r0n_3 r0n_4 vss rppd w=0.5u l=27u b=0 ; 13.9 kohm unit, narrow for a short string delay
xr0n_5 r0n_4 r0n_5 vss rppd w=0.5u l=27u b=0 ; 13.9 kohm unit, narrow for a short string delay
xr0n_6 r0n_5 r0n_6 vss rppd w=0.5u l=27u b=0 ; 13.9 kohm unit, narrow for a short string delay
xr0n_7 r0n_6 r0n_7 vss rppd w=0.5u l=27u b=0 ; 13.9 kohm unit, narrow for a short string delay
xr0n_8 r0n_7 r0n_8 vss rppd w=0.5u l=27u b=0 ; 13.9 kohm unit, narrow for a short string delay
xr0n_9 r0n_8 r0n_9 vss rppd w=0.5u l=27u b=0 ; 13.9 kohm unit, narrow for a short string delay
xr0n_10 r0n_9 r0n_10 vss rppd w=0.5u l=27u b=0 ; 13.9 kohm unit, narrow for a short string delay
xr0n_11 r0n_10 r0n_11 vss rppd w=0.5u l=27u b=0 ; 13.9 kohm unit, narrow for a short string delay
xr0n_12 r0n_11 r0n_12 vss rppd w=0.5u l=27u b=0 ; 13.9 kohm unit, narrow for a short string delay
xr0n_13 r0n_12 r0n_13 vss rppd w=0.5u l=27u b=0 ; 13.9 kohm unit, narrow for a short string delay
xr0n_14 r0n_13 r0n_14 vss rppd w=0.5u l=27u b=0 ; 13.9 kohm unit, narrow for a short string delay
xr0n_15 r0n_14 r0n_15 vss rppd w=0.5u l=27u b=0 ; 13.9 kohm unit, narrow for a short string delay
xr0n_16 r0n_15 r0n_16 vss rppd w=0.5u l=27u b=0 ; 13.9 kohm unit, narrow for a short string delay
xr0n_17 r0n_16 r0n_17 vss rppd w=0.5u l=27u b=0 ; 13.9 kohm unit, narrow for a short string delay
xr0n_18 r0n_17 xn vss rppd w=0.5u l=27u b=0 ; 13.9 kohm unit, narrow for a short string delay

* tap 1, negative
xr1p_1 d1l r1p_1 vss rppd w=0.5u l=27u b=0 ; 13.9 kohm unit, narrow for a short string delay
xr1p_2 r1p_1 r1p_2 vss rppd w=0.5u l=27u b=0 ; 13.9 kohm unit, narrow for a short string delay
xr1p_3 r1p_2 r1p_3 vss rppd w=0.5u l=27u b=0 ; 13.9 kohm unit, narrow for a short string delay
xr1p_4 r1p_3 r1p_4 vss rppd w=0.5u l=27u b=0 ; 13.9 kohm unit, narrow for a short string delay
xr1p_5 r1p_4 r1p_5 vss rppd w=0.5u l=27u b=0 ; 13.9 kohm unit, narrow for a short string delay
xr1p_6 r1p_5 r1p_6 vss rppd w=0.5u l=27u b=0 ; 13.9 kohm unit, narrow for a short string delay
xr1p_7 r1p_6 r1p_7 vss rppd w=0.5u l=27u b=0 ; 13.9 kohm unit, narrow for a short string delay
xr1p_8 r1p_7 r1p_8 vss rppd w=0.5u l=27u b=0 ; 13.9 kohm unit, narrow for a short string delay
xr1p_9 r1p_8 r1p_9 vss rppd w=0.5u l=27u b=0 ; 13.9 kohm unit, narrow for a short string delay
xr1p_10 r1p_9 r1p_10 vss rppd w=0.5u l=27u b=0 ; 13.9 kohm unit, narrow for a short string delay
xr1p_11 r1p_10 r1p_11 vss rppd w=0.5u l=27u b=0 ; 13.9 kohm unit, narrow for a short string delay
xr1p_12 r1p_11 r1p_12 vss rppd w=0.5u l=27u b=0 ; 13.9 kohm unit, narrow for a short string delay
xr1p_13 r1p_12 r1p_13 vss rppd w=0.5u l=27u b=0 ; 13.9 kohm unit, narrow for a short string delay
xr1p_14 r1p_13 r1p_14 vss rppd w=0.5u l=27u b=0 ; 13.9 kohm unit, narrow for a short string delay
xr1p_15 r1p_14 r1p_15 vss rppd w=0.5u l=27u b=0 ; 13.9 kohm unit, narrow for a short string delay
xr1p_16 r1p_15 r1p_16 vss rppd w=0.5u l=27u b=0 ; 13.9 kohm unit, narrow for a short string delay
xr1p_17 r1p_16 r1p_17 vss rppd w=0.5u l=27u b=0 ; 13.9 kohm unit, narrow for a short string delay
xr1p_18 r1p_17 xp vss rppd w=0.5u l=27u b=0 ; 13.9 kohm unit, narrow for a short string delay
xr1n_1 d1h r1n_1 vss rppd w=0.5u l=27u b=0 ; 13.9 kohm unit, narrow for a short string delay
xr1n_2 r1n_1 r1n_2 vss rppd w=0.5u l=27u b=0 ; 13.9 kohm unit, narrow for a short string delay
xr1n_3 r1n_2 r1n_3 vss rppd w=0.5u l=27u b=0 ; 13.9 kohm unit, narrow for a short string delay
xr1n_4 r1n_3 r1n_4 vss rppd w=0.5u l=27u b=0 ; 13.9 kohm unit, narrow for a short string delay
xr1n_5 r1n_4 r1n_5 vss rppd w=0.5u l=27u b=0 ; 13.9 kohm unit, narrow for a short string delay
xr1n_6 r1n_5 r1n_6 vss rppd w=0.5u l=27u b=0 ; 13.9 kohm unit, narrow for a short string delay
xr1n_7 r1n_6 r1n_7 vss rppd w=0.5u l=27u b=0 ; 13.9 kohm unit, narrow for a short string delay
xr1n_8 r1n_7 r1n_8 vss rppd w=0.5u l=27u b=0 ; 13.9 kohm unit, narrow for a short string delay
xr1n_9 r1n_8 r1n_9 vss rppd w=0.5u l=27u b=0 ; 13.9 kohm unit, narrow for a short string delay
xr1n_10 r1n_9 r1n_10 vss rppd w=0.5u l=27u b=0 ; 13.9 kohm unit, narrow for a short string delay
xr1n_11 r1n_10 r1n_11 vss rppd w=0.5u l=27u b=0 ; 13.9 kohm unit, narrow for a short string delay
xr1n_12 r1n_11 r1n_12 vss rppd w=0.5u l=27u b=0 ; 13.9 kohm unit, narrow for a short string delay
xr1n_13 r1n_12 r1n_13 vss rppd w=0.5u l=27u b=0 ; 13.9 kohm unit, narrow for a short string delay
xr1n_14 r1n_13 r1n_14 vss rppd w=0.5u l=27u b=0 ; 13.9 kohm unit, narrow for a short string delay
xr1n_15 r1n_14 r1n_15 vss rppd w=0.5u l=27u b=0 ; 13.9 kohm unit, narrow for a short string delay
xr1n_16 r1n_15 r1n_16 vss rppd w=0.5u l=27u b=0 ; 13.9 kohm unit, narrow for a short string delay
xr1n_17 r1n_16 r1n_17 vss rppd w=0.5u l=27u b=0 ; 13.9 kohm unit, narrow for a short string delay
xr1n_18 r1n_17 xn vss rppd w=0.5u l=27u b=0 ; 13.9 kohm unit, narrow for a short string delay

* tap 2, positive
xr2p_1 d2h r2p_1 vss rppd w=0.5u l=27u b=0 ; 13.9 kohm unit, narrow for a short string delay
xr2p_2 r2p_1 r2p_2 vss rppd w=0.5u l=27u b=0 ; 13.9 kohm unit, narrow for a short string delay
xr2p_3 r2p_2 r2p_3 vss rppd w=0.5u l=27u b=0 ; 13.9 kohm unit, narrow for a short string delay
xr2p_4 r2p_3 r2p_4 vss rppd w=0.5u l=27u b=0 ; 13.9 kohm unit, narrow for a short string delay
xr2p_5 r2p_4 r2p_5 vss rppd w=0.5u l=27u b=0 ; 13.9 kohm unit, narrow for a short string delay
xr2p_6 r2p_5 r2p_6 vss rppd w=0.5u l=27u b=0 ; 13.9 kohm unit, narrow for a short string delay
xr2p_7 r2p_6 r2p_7 vss rppd w=0.5u l=27u b=0 ; 13.9 kohm unit, narrow for a short string delay
xr2p_8 r2p_7 r2p_8 vss rppd w=0.5u l=27u b=0 ; 13.9 kohm unit, narrow for a short string delay
xr2p_9 r2p_8 r2p_9 vss rppd w=0.5u l=27u b=0 ; 13.9 kohm unit, narrow for a short string delay
xr2p_10 r2p_9 r2p_10 vss rppd w=0.5u l=27u b=0 ; 13.9 kohm unit, narrow for a short string delay
xr2p_11 r2p_10 r2p_11 vss rppd w=0.5u l=27u b=0 ; 13.9 kohm unit, narrow for a short string delay
xr2p_12 r2p_11 r2p_12 vss rppd w=0.5u l=27u b=0 ; 13.9 kohm unit, narrow for a short string delay
xr2p_13 r2p_12 r2p_13 vss rppd w=0.5u l=27u b=0 ; 13.9 kohm unit, narrow for a short string delay
xr2p_14 r2p_13 r2p_14 vss rppd w=0.5u l=27u b=0 ; 13.9 kohm unit, narrow for a short string delay
xr2p_15 r2p_14 r2p_15 vss rppd w=0.5u l=27u b=0 ; 13.9 kohm unit, narrow for a short string delay
xr2p_16 r2p_15 r2p_16 vss rppd w=0.5u l=27u b=0 ; 13.9 kohm unit, narrow for a short string delay
xr2p_17 r2p_16 r2p_17 vss rppd w=0.5u l=27u b=0 ; 13.9 kohm unit, narrow for a short string delay
xr2p_18 r2p_17 xp vss rppd w=0.5u l=27u b=0 ; 13.9 kohm unit, narrow for a short string delay
xr2n_1 d2l r2n_1 vss rppd w=0.5u l=27u b=0 ; 13.9 kohm unit, narrow for a short string delay
xr2n_2 r2n_1 r2n_2 vss rppd w=0.5u l=27u b=0 ; 13.9 kohm unit, narrow for a short string delay
xr2n_3 r2n_2 r2n_3 vss rppd w=0.5u l=27u b=0 ; 13.9 kohm unit, narrow for a short string delay
xr2n_4 r2n_3 r2n_4 vss rppd w=0.5u l=27u b=0 ; 13.9 kohm unit, narrow for a short string delay
xr2n_5 r2n_4 r2n_5 vss rppd w=0.5u l=27u b=0 ; 13.9 kohm unit, narrow for a short string delay
xr2n_6 r2n_5 r2n_6 vss rppd w=0.5u l=27u b=0 ; 13.9 kohm unit, narrow for a short string delay
xr2n_7 r2n_6 r2n_7 vss rppd w=0.5u l=27u b=0 ; 13.9 kohm unit, narrow for a short string delay
xr2n_8 r2n_7 r2n_8 vss rppd w=0.5u l=27u b=0 ; 13.9 kohm unit, narrow for a short string delay
xr2n_9 r2n_8 r2n_9 vss rppd w=0.5u l=27u b=0 ; 13.9 kohm unit, narrow for a short string delay
xr2n_10 r2n_9 r2n_10 vss rppd w=0.5u l=27u b=0 ; 13.9 kohm unit, narrow for a short string delay
xr2n_11 r2n_10 r2n_11 vss rppd w=0.5u l=27u b=0 ; 13.9 kohm unit, narrow for a short string delay
xr2n_12 r2n_11 r2n_12 vss rppd w=0.5u l=27u b=0 ; 13.9 kohm unit, narrow for a short string delay
xr2n_13 r2n_12 r2n_13 vss rppd w=0.5u l=27u b=0 ; 13.9 kohm unit, narrow for a short string delay
xr2n_14 r2n_13 r2n_14 vss rppd w=0.5u l=27u b=0 ; 13.9 kohm unit, narrow for a short string delay
xr2n_15 r2n_14 r2n_15 vss rppd w=0.5u l=27u b=0 ; 13.9 kohm unit, narrow for a short string delay
xr2n_16 r2n_15 r2n_16 vss rppd w=0.5u l=27u b=0 ; 13.9 kohm unit, narrow for a short string delay
xr2n_17 r2n_16 r2n_17 vss rppd w=0.5u l=27u b=0 ; 13.9 kohm unit, narrow for a short string delay
xr2n_18 r2n_17 xn vss rppd w=0.5u l=27u b=0 ; 13.9 kohm unit, narrow for a short string delay

* tap 3, negative
xr3p_1 d3l r3p_1 vss rppd w=0.5u l=27u b=0 ; 13.9 kohm unit, narrow for a short string delay
xr3p_2 r3p_1 r3p_2 vss rppd w=0.5u l=27u b=0 ; 13.9 kohm unit, narrow for a short string delay
xr3p_3 r3p_2 r3p_3 vss rppd w=0.5u l=27u b=0 ; 13.9 kohm unit, narrow for a short string delay
xr3p_4 r3p_3 r3p_4 vss rppd w=0.5u l=27u b=0 ; 13.9 kohm unit, narrow for a short string delay
xr3p_5 r3p_4 r3p_5 vss rppd w=0.5u l=27u b=0 ; 13.9 kohm unit, narrow for a short string delay
xr3p_6 r3p_5 r3p_6 vss rppd w=0.5u l=27u b=0 ; 13.9 kohm unit, narrow for a short string delay
xr3p_7 r3p_6 r3p_7 vss rppd w=0.5u l=27u b=0 ; 13.9 kohm unit, narrow for a short string delay
xr3p_8 r3p_7 r3p_8 vss rppd w=0.5u l=27u b=0 ; 13.9 kohm unit, narrow for a short string delay
xr3p_9 r3p_8 r3p_9 vss rppd w=0.5u l=27u b=0 ; 13.9 kohm unit, narrow for a short string delay
xr3p_10 r3p_9 r3p_10 vss rppd w=0.5u l=27u b=0 ; 13.9 kohm unit, narrow for a short string delay
xr3p_11 r3p_10 r3p_11 vss rppd w=0.5u l=27u b=0 ; 13.9 kohm unit, narrow for a short string delay
xr3p_12 r3p_11 r3p_12 vss rppd w=0.5u l=27u b=0 ; 13.9 kohm unit, narrow for a short string delay
xr3p_13 r3p_12 r3p_13 vss rppd w=0.5u l=27u b=0 ; 13.9 kohm unit, narrow for a short string delay
xr3p_14 r3p_13 r3p_14 vss rppd w=0.5u l=27u b=0 ; 13.9 kohm unit, narrow for a short string delay
xr3p_15 r3p_14 r3p_15 vss rppd w=0.5u l=27u b=0 ; 13.9 kohm unit, narrow for a short string delay
xr3p_16 r3p_15 r3p_16 vss rppd w=0.5u l=27u b=0 ; 13.9 kohm unit, narrow for a short string delay
xr3p_17 r3p_16 r3p_17 vss rppd w=0.5u l=27u b=0 ; 13.9 kohm unit, narrow for a short string delay
xr3p_18 r3p_17 xp vss rppd w=0.5u l=27u b=0 ; 13.9 kohm unit, narrow for a short string delay
xr3n_1 d3h r3n_1 vss rppd w=0.5u l=27u b=0 ; 13.9 kohm unit, narrow for a short string delay
xr3n_2 r3n_1 r3n_2 vss rppd w=0.5u l=27u b=0 ; 13.9 kohm unit, narrow for a short string delay
xr3n_3 r3n_2 r3n_3 vss rppd w=0.5u l=27u b=0 ; 13.9 kohm unit, narrow for a short string delay
xr3n_4 r3n_3 r3n_4 vss rppd w=0.5u l=27u b=0 ; 13.9 kohm unit, narrow for a short string delay
xr3n_5 r3n_4 r3n_5 vss rppd w=0.5u l=27u b=0 ; 13.9 kohm unit, narrow for a short string delay
xr3n_6 r3n_5 r3n_6 vss rppd w=0.5u l=27u b=0 ; 13.9 kohm unit, narrow for a short string delay
xr3n_7 r3n_6 r3n_7 vss rppd w=0.5u l=27u b=0 ; 13.9 kohm unit, narrow for a short string delay
xr3n_8 r3n_7 r3n_8 vss rppd w=0.5u l=27u b=0 ; 13.9 kohm unit, narrow for a short string delay
xr3n_9 r3n_8 r3n_9 vss rppd w=0.5u l=27u b=0 ; 13.9 kohm unit, narrow for a short string delay
xr3n_10 r3n_9 r3n_10 vss rppd w=0.5u l=27u b=0 ; 13.9 kohm unit, narrow for a short string delay
xr3n_11 r3n_10 r3n_11 vss rppd w=0.5u l=27u b=0 ; 13.9 kohm unit, narrow for a short string delay
xr3n_12 r3n_11 r3n_12 vss rppd w=0.5u l=27u b=0 ; 13.9 kohm unit, narrow for a short string delay
xr3n_13 r3n_12 r3n_13 vss rppd w=0.5u l=27u b=0 ; 13.9 kohm unit, narrow for a short string delay
xr3n_14 r3n_13 r3n_14 vss rppd w=0.5u l=27u b=0 ; 13.9 kohm unit, narrow for a short string delay
xr3n_15 r3n_14 r3n_15 vss rppd w=0.5u l=27u b=0 ; 13.9 kohm unit, narrow for a short string delay
xr3n_16 r3n_15 r3n_16 vss rppd w=0.5u l=27u b=0 ; 13.9 kohm unit, narrow for a short string delay
xr3n_17 r3n_16 r3n_17 vss rppd w=0.5u l=27u b=0 ; 13.9 kohm unit, narrow for a short string delay
xr3n_18 r3n_17 xn vss rppd w=0.5u l=27u b=0 ; 13.9 kohm unit, narrow for a short string delay

.ends
