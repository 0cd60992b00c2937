* Fc DAC and k0 resistors
.subckt bunif_fcdac t0 t1 t2 t3 t0b t1b t2b t3b outp outn sp sn vrefp vrefn vdd vss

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

* kickback caps
xckp sp vss cap_cmim w=4.1u l=4.1u ; 25 fF takes the comparator kick and keeps tau under 3.4 ns at ss
xckn sn vss cap_cmim w=4.1u l=4.1u ; same as sp

* A positive tap runs its h string to sp and its l string to sn, a negative
* tap the other way round. Every unit is one line so mismatch draws per unit.
* fitted taps begin
* Fitted by make fit on the schematic at tt, code 15: NTF error 3.26% of its peak, 3.26% after rounding.
* Each unit is 7.0 kohm, narrow to keep the string's own RC short.
* k0, 4 units
xrk0p_1 outp rk0p_1 vss rppd w=0.5u l=13.5u b=0
xrk0p_2 rk0p_1 rk0p_2 vss rppd w=0.5u l=13.5u b=0
xrk0p_3 rk0p_2 rk0p_3 vss rppd w=0.5u l=13.5u b=0
xrk0p_4 rk0p_3 sp vss rppd w=0.5u l=13.5u b=0
xrk0n_1 outn rk0n_1 vss rppd w=0.5u l=13.5u b=0
xrk0n_2 rk0n_1 rk0n_2 vss rppd w=0.5u l=13.5u b=0
xrk0n_3 rk0n_2 rk0n_3 vss rppd w=0.5u l=13.5u b=0
xrk0n_4 rk0n_3 sn vss rppd w=0.5u l=13.5u b=0
* tap 0, 16 units, positive
xr0p_1 d0h r0p_1 vss rppd w=0.5u l=13.5u b=0
xr0p_2 r0p_1 r0p_2 vss rppd w=0.5u l=13.5u b=0
xr0p_3 r0p_2 r0p_3 vss rppd w=0.5u l=13.5u b=0
xr0p_4 r0p_3 r0p_4 vss rppd w=0.5u l=13.5u b=0
xr0p_5 r0p_4 r0p_5 vss rppd w=0.5u l=13.5u b=0
xr0p_6 r0p_5 r0p_6 vss rppd w=0.5u l=13.5u b=0
xr0p_7 r0p_6 r0p_7 vss rppd w=0.5u l=13.5u b=0
xr0p_8 r0p_7 r0p_8 vss rppd w=0.5u l=13.5u b=0
xr0p_9 r0p_8 r0p_9 vss rppd w=0.5u l=13.5u b=0
xr0p_10 r0p_9 r0p_10 vss rppd w=0.5u l=13.5u b=0
xr0p_11 r0p_10 r0p_11 vss rppd w=0.5u l=13.5u b=0
xr0p_12 r0p_11 r0p_12 vss rppd w=0.5u l=13.5u b=0
xr0p_13 r0p_12 r0p_13 vss rppd w=0.5u l=13.5u b=0
xr0p_14 r0p_13 r0p_14 vss rppd w=0.5u l=13.5u b=0
xr0p_15 r0p_14 r0p_15 vss rppd w=0.5u l=13.5u b=0
xr0p_16 r0p_15 sp vss rppd w=0.5u l=13.5u b=0
xr0n_1 d0l r0n_1 vss rppd w=0.5u l=13.5u b=0
xr0n_2 r0n_1 r0n_2 vss rppd w=0.5u l=13.5u b=0
xr0n_3 r0n_2 r0n_3 vss rppd w=0.5u l=13.5u b=0
xr0n_4 r0n_3 r0n_4 vss rppd w=0.5u l=13.5u b=0
xr0n_5 r0n_4 r0n_5 vss rppd w=0.5u l=13.5u b=0
xr0n_6 r0n_5 r0n_6 vss rppd w=0.5u l=13.5u b=0
xr0n_7 r0n_6 r0n_7 vss rppd w=0.5u l=13.5u b=0
xr0n_8 r0n_7 r0n_8 vss rppd w=0.5u l=13.5u b=0
xr0n_9 r0n_8 r0n_9 vss rppd w=0.5u l=13.5u b=0
xr0n_10 r0n_9 r0n_10 vss rppd w=0.5u l=13.5u b=0
xr0n_11 r0n_10 r0n_11 vss rppd w=0.5u l=13.5u b=0
xr0n_12 r0n_11 r0n_12 vss rppd w=0.5u l=13.5u b=0
xr0n_13 r0n_12 r0n_13 vss rppd w=0.5u l=13.5u b=0
xr0n_14 r0n_13 r0n_14 vss rppd w=0.5u l=13.5u b=0
xr0n_15 r0n_14 r0n_15 vss rppd w=0.5u l=13.5u b=0
xr0n_16 r0n_15 sn vss rppd w=0.5u l=13.5u b=0
* tap 1, 24 units, negative
xr1p_1 d1l r1p_1 vss rppd w=0.5u l=13.5u b=0
xr1p_2 r1p_1 r1p_2 vss rppd w=0.5u l=13.5u b=0
xr1p_3 r1p_2 r1p_3 vss rppd w=0.5u l=13.5u b=0
xr1p_4 r1p_3 r1p_4 vss rppd w=0.5u l=13.5u b=0
xr1p_5 r1p_4 r1p_5 vss rppd w=0.5u l=13.5u b=0
xr1p_6 r1p_5 r1p_6 vss rppd w=0.5u l=13.5u b=0
xr1p_7 r1p_6 r1p_7 vss rppd w=0.5u l=13.5u b=0
xr1p_8 r1p_7 r1p_8 vss rppd w=0.5u l=13.5u b=0
xr1p_9 r1p_8 r1p_9 vss rppd w=0.5u l=13.5u b=0
xr1p_10 r1p_9 r1p_10 vss rppd w=0.5u l=13.5u b=0
xr1p_11 r1p_10 r1p_11 vss rppd w=0.5u l=13.5u b=0
xr1p_12 r1p_11 r1p_12 vss rppd w=0.5u l=13.5u b=0
xr1p_13 r1p_12 r1p_13 vss rppd w=0.5u l=13.5u b=0
xr1p_14 r1p_13 r1p_14 vss rppd w=0.5u l=13.5u b=0
xr1p_15 r1p_14 r1p_15 vss rppd w=0.5u l=13.5u b=0
xr1p_16 r1p_15 r1p_16 vss rppd w=0.5u l=13.5u b=0
xr1p_17 r1p_16 r1p_17 vss rppd w=0.5u l=13.5u b=0
xr1p_18 r1p_17 r1p_18 vss rppd w=0.5u l=13.5u b=0
xr1p_19 r1p_18 r1p_19 vss rppd w=0.5u l=13.5u b=0
xr1p_20 r1p_19 r1p_20 vss rppd w=0.5u l=13.5u b=0
xr1p_21 r1p_20 r1p_21 vss rppd w=0.5u l=13.5u b=0
xr1p_22 r1p_21 r1p_22 vss rppd w=0.5u l=13.5u b=0
xr1p_23 r1p_22 r1p_23 vss rppd w=0.5u l=13.5u b=0
xr1p_24 r1p_23 sp vss rppd w=0.5u l=13.5u b=0
xr1n_1 d1h r1n_1 vss rppd w=0.5u l=13.5u b=0
xr1n_2 r1n_1 r1n_2 vss rppd w=0.5u l=13.5u b=0
xr1n_3 r1n_2 r1n_3 vss rppd w=0.5u l=13.5u b=0
xr1n_4 r1n_3 r1n_4 vss rppd w=0.5u l=13.5u b=0
xr1n_5 r1n_4 r1n_5 vss rppd w=0.5u l=13.5u b=0
xr1n_6 r1n_5 r1n_6 vss rppd w=0.5u l=13.5u b=0
xr1n_7 r1n_6 r1n_7 vss rppd w=0.5u l=13.5u b=0
xr1n_8 r1n_7 r1n_8 vss rppd w=0.5u l=13.5u b=0
xr1n_9 r1n_8 r1n_9 vss rppd w=0.5u l=13.5u b=0
xr1n_10 r1n_9 r1n_10 vss rppd w=0.5u l=13.5u b=0
xr1n_11 r1n_10 r1n_11 vss rppd w=0.5u l=13.5u b=0
xr1n_12 r1n_11 r1n_12 vss rppd w=0.5u l=13.5u b=0
xr1n_13 r1n_12 r1n_13 vss rppd w=0.5u l=13.5u b=0
xr1n_14 r1n_13 r1n_14 vss rppd w=0.5u l=13.5u b=0
xr1n_15 r1n_14 r1n_15 vss rppd w=0.5u l=13.5u b=0
xr1n_16 r1n_15 r1n_16 vss rppd w=0.5u l=13.5u b=0
xr1n_17 r1n_16 r1n_17 vss rppd w=0.5u l=13.5u b=0
xr1n_18 r1n_17 r1n_18 vss rppd w=0.5u l=13.5u b=0
xr1n_19 r1n_18 r1n_19 vss rppd w=0.5u l=13.5u b=0
xr1n_20 r1n_19 r1n_20 vss rppd w=0.5u l=13.5u b=0
xr1n_21 r1n_20 r1n_21 vss rppd w=0.5u l=13.5u b=0
xr1n_22 r1n_21 r1n_22 vss rppd w=0.5u l=13.5u b=0
xr1n_23 r1n_22 r1n_23 vss rppd w=0.5u l=13.5u b=0
xr1n_24 r1n_23 sn vss rppd w=0.5u l=13.5u b=0
* tap 2, 45 units, positive
xr2p_1 d2h r2p_1 vss rppd w=0.5u l=13.5u b=0
xr2p_2 r2p_1 r2p_2 vss rppd w=0.5u l=13.5u b=0
xr2p_3 r2p_2 r2p_3 vss rppd w=0.5u l=13.5u b=0
xr2p_4 r2p_3 r2p_4 vss rppd w=0.5u l=13.5u b=0
xr2p_5 r2p_4 r2p_5 vss rppd w=0.5u l=13.5u b=0
xr2p_6 r2p_5 r2p_6 vss rppd w=0.5u l=13.5u b=0
xr2p_7 r2p_6 r2p_7 vss rppd w=0.5u l=13.5u b=0
xr2p_8 r2p_7 r2p_8 vss rppd w=0.5u l=13.5u b=0
xr2p_9 r2p_8 r2p_9 vss rppd w=0.5u l=13.5u b=0
xr2p_10 r2p_9 r2p_10 vss rppd w=0.5u l=13.5u b=0
xr2p_11 r2p_10 r2p_11 vss rppd w=0.5u l=13.5u b=0
xr2p_12 r2p_11 r2p_12 vss rppd w=0.5u l=13.5u b=0
xr2p_13 r2p_12 r2p_13 vss rppd w=0.5u l=13.5u b=0
xr2p_14 r2p_13 r2p_14 vss rppd w=0.5u l=13.5u b=0
xr2p_15 r2p_14 r2p_15 vss rppd w=0.5u l=13.5u b=0
xr2p_16 r2p_15 r2p_16 vss rppd w=0.5u l=13.5u b=0
xr2p_17 r2p_16 r2p_17 vss rppd w=0.5u l=13.5u b=0
xr2p_18 r2p_17 r2p_18 vss rppd w=0.5u l=13.5u b=0
xr2p_19 r2p_18 r2p_19 vss rppd w=0.5u l=13.5u b=0
xr2p_20 r2p_19 r2p_20 vss rppd w=0.5u l=13.5u b=0
xr2p_21 r2p_20 r2p_21 vss rppd w=0.5u l=13.5u b=0
xr2p_22 r2p_21 r2p_22 vss rppd w=0.5u l=13.5u b=0
xr2p_23 r2p_22 r2p_23 vss rppd w=0.5u l=13.5u b=0
xr2p_24 r2p_23 r2p_24 vss rppd w=0.5u l=13.5u b=0
xr2p_25 r2p_24 r2p_25 vss rppd w=0.5u l=13.5u b=0
xr2p_26 r2p_25 r2p_26 vss rppd w=0.5u l=13.5u b=0
xr2p_27 r2p_26 r2p_27 vss rppd w=0.5u l=13.5u b=0
xr2p_28 r2p_27 r2p_28 vss rppd w=0.5u l=13.5u b=0
xr2p_29 r2p_28 r2p_29 vss rppd w=0.5u l=13.5u b=0
xr2p_30 r2p_29 r2p_30 vss rppd w=0.5u l=13.5u b=0
xr2p_31 r2p_30 r2p_31 vss rppd w=0.5u l=13.5u b=0
xr2p_32 r2p_31 r2p_32 vss rppd w=0.5u l=13.5u b=0
xr2p_33 r2p_32 r2p_33 vss rppd w=0.5u l=13.5u b=0
xr2p_34 r2p_33 r2p_34 vss rppd w=0.5u l=13.5u b=0
xr2p_35 r2p_34 r2p_35 vss rppd w=0.5u l=13.5u b=0
xr2p_36 r2p_35 r2p_36 vss rppd w=0.5u l=13.5u b=0
xr2p_37 r2p_36 r2p_37 vss rppd w=0.5u l=13.5u b=0
xr2p_38 r2p_37 r2p_38 vss rppd w=0.5u l=13.5u b=0
xr2p_39 r2p_38 r2p_39 vss rppd w=0.5u l=13.5u b=0
xr2p_40 r2p_39 r2p_40 vss rppd w=0.5u l=13.5u b=0
xr2p_41 r2p_40 r2p_41 vss rppd w=0.5u l=13.5u b=0
xr2p_42 r2p_41 r2p_42 vss rppd w=0.5u l=13.5u b=0
xr2p_43 r2p_42 r2p_43 vss rppd w=0.5u l=13.5u b=0
xr2p_44 r2p_43 r2p_44 vss rppd w=0.5u l=13.5u b=0
xr2p_45 r2p_44 sp vss rppd w=0.5u l=13.5u b=0
xr2n_1 d2l r2n_1 vss rppd w=0.5u l=13.5u b=0
xr2n_2 r2n_1 r2n_2 vss rppd w=0.5u l=13.5u b=0
xr2n_3 r2n_2 r2n_3 vss rppd w=0.5u l=13.5u b=0
xr2n_4 r2n_3 r2n_4 vss rppd w=0.5u l=13.5u b=0
xr2n_5 r2n_4 r2n_5 vss rppd w=0.5u l=13.5u b=0
xr2n_6 r2n_5 r2n_6 vss rppd w=0.5u l=13.5u b=0
xr2n_7 r2n_6 r2n_7 vss rppd w=0.5u l=13.5u b=0
xr2n_8 r2n_7 r2n_8 vss rppd w=0.5u l=13.5u b=0
xr2n_9 r2n_8 r2n_9 vss rppd w=0.5u l=13.5u b=0
xr2n_10 r2n_9 r2n_10 vss rppd w=0.5u l=13.5u b=0
xr2n_11 r2n_10 r2n_11 vss rppd w=0.5u l=13.5u b=0
xr2n_12 r2n_11 r2n_12 vss rppd w=0.5u l=13.5u b=0
xr2n_13 r2n_12 r2n_13 vss rppd w=0.5u l=13.5u b=0
xr2n_14 r2n_13 r2n_14 vss rppd w=0.5u l=13.5u b=0
xr2n_15 r2n_14 r2n_15 vss rppd w=0.5u l=13.5u b=0
xr2n_16 r2n_15 r2n_16 vss rppd w=0.5u l=13.5u b=0
xr2n_17 r2n_16 r2n_17 vss rppd w=0.5u l=13.5u b=0
xr2n_18 r2n_17 r2n_18 vss rppd w=0.5u l=13.5u b=0
xr2n_19 r2n_18 r2n_19 vss rppd w=0.5u l=13.5u b=0
xr2n_20 r2n_19 r2n_20 vss rppd w=0.5u l=13.5u b=0
xr2n_21 r2n_20 r2n_21 vss rppd w=0.5u l=13.5u b=0
xr2n_22 r2n_21 r2n_22 vss rppd w=0.5u l=13.5u b=0
xr2n_23 r2n_22 r2n_23 vss rppd w=0.5u l=13.5u b=0
xr2n_24 r2n_23 r2n_24 vss rppd w=0.5u l=13.5u b=0
xr2n_25 r2n_24 r2n_25 vss rppd w=0.5u l=13.5u b=0
xr2n_26 r2n_25 r2n_26 vss rppd w=0.5u l=13.5u b=0
xr2n_27 r2n_26 r2n_27 vss rppd w=0.5u l=13.5u b=0
xr2n_28 r2n_27 r2n_28 vss rppd w=0.5u l=13.5u b=0
xr2n_29 r2n_28 r2n_29 vss rppd w=0.5u l=13.5u b=0
xr2n_30 r2n_29 r2n_30 vss rppd w=0.5u l=13.5u b=0
xr2n_31 r2n_30 r2n_31 vss rppd w=0.5u l=13.5u b=0
xr2n_32 r2n_31 r2n_32 vss rppd w=0.5u l=13.5u b=0
xr2n_33 r2n_32 r2n_33 vss rppd w=0.5u l=13.5u b=0
xr2n_34 r2n_33 r2n_34 vss rppd w=0.5u l=13.5u b=0
xr2n_35 r2n_34 r2n_35 vss rppd w=0.5u l=13.5u b=0
xr2n_36 r2n_35 r2n_36 vss rppd w=0.5u l=13.5u b=0
xr2n_37 r2n_36 r2n_37 vss rppd w=0.5u l=13.5u b=0
xr2n_38 r2n_37 r2n_38 vss rppd w=0.5u l=13.5u b=0
xr2n_39 r2n_38 r2n_39 vss rppd w=0.5u l=13.5u b=0
xr2n_40 r2n_39 r2n_40 vss rppd w=0.5u l=13.5u b=0
xr2n_41 r2n_40 r2n_41 vss rppd w=0.5u l=13.5u b=0
xr2n_42 r2n_41 r2n_42 vss rppd w=0.5u l=13.5u b=0
xr2n_43 r2n_42 r2n_43 vss rppd w=0.5u l=13.5u b=0
xr2n_44 r2n_43 r2n_44 vss rppd w=0.5u l=13.5u b=0
xr2n_45 r2n_44 sn vss rppd w=0.5u l=13.5u b=0
* tap 3, left open
* fitted taps end

* wire loads
xcw1 sp vss cparasitic c=5f
xcw2 sn vss cparasitic c=5f
.ends
