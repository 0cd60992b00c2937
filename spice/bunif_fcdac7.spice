* 7-tap Fc DAC and the k0 and k1 resistors
.subckt bunif_fcdac7 c0 c1 c2 c3 c4 c5 c6 c0b c1b c2b c3b c4b c5b c6b x1p x1n x2p x2n sp sn vrefp vrefn vdd vss

* reference inverters
* The PMOS wells sit on vrefp, so body effect does not cut the 0.75 V drive.
xmp0h d0h c0b vrefp vrefp sg13_lv_pmos w=12u l=0.13u ng=4 ; 12u keeps Ron near 0.5 kohm, under 1% of the shortest tap string
xmn0h d0h c0b vrefn vss sg13_lv_nmos w=2u l=0.13u ng=2 ; 2u matches the PMOS Ron
xmp0l d0l c0 vrefp vrefp sg13_lv_pmos w=12u l=0.13u ng=4 ; same as tap 0
xmn0l d0l c0 vrefn vss sg13_lv_nmos w=2u l=0.13u ng=2 ; same as tap 0
xmp1h d1h c1b vrefp vrefp sg13_lv_pmos w=12u l=0.13u ng=4 ; same as tap 0
xmn1h d1h c1b vrefn vss sg13_lv_nmos w=2u l=0.13u ng=2 ; same as tap 0
xmp1l d1l c1 vrefp vrefp sg13_lv_pmos w=12u l=0.13u ng=4 ; same as tap 0
xmn1l d1l c1 vrefn vss sg13_lv_nmos w=2u l=0.13u ng=2 ; same as tap 0
xmp2h d2h c2b vrefp vrefp sg13_lv_pmos w=12u l=0.13u ng=4 ; same as tap 0
xmn2h d2h c2b vrefn vss sg13_lv_nmos w=2u l=0.13u ng=2 ; same as tap 0
xmp2l d2l c2 vrefp vrefp sg13_lv_pmos w=12u l=0.13u ng=4 ; same as tap 0
xmn2l d2l c2 vrefn vss sg13_lv_nmos w=2u l=0.13u ng=2 ; same as tap 0
xmp3h d3h c3b vrefp vrefp sg13_lv_pmos w=12u l=0.13u ng=4 ; same as tap 0
xmn3h d3h c3b vrefn vss sg13_lv_nmos w=2u l=0.13u ng=2 ; same as tap 0
xmp3l d3l c3 vrefp vrefp sg13_lv_pmos w=12u l=0.13u ng=4 ; same as tap 0
xmn3l d3l c3 vrefn vss sg13_lv_nmos w=2u l=0.13u ng=2 ; same as tap 0
xmp4h d4h c4b vrefp vrefp sg13_lv_pmos w=12u l=0.13u ng=4 ; same as tap 0
xmn4h d4h c4b vrefn vss sg13_lv_nmos w=2u l=0.13u ng=2 ; same as tap 0
xmp4l d4l c4 vrefp vrefp sg13_lv_pmos w=12u l=0.13u ng=4 ; same as tap 0
xmn4l d4l c4 vrefn vss sg13_lv_nmos w=2u l=0.13u ng=2 ; same as tap 0
xmp5h d5h c5b vrefp vrefp sg13_lv_pmos w=12u l=0.13u ng=4 ; same as tap 0
xmn5h d5h c5b vrefn vss sg13_lv_nmos w=2u l=0.13u ng=2 ; same as tap 0
xmp5l d5l c5 vrefp vrefp sg13_lv_pmos w=12u l=0.13u ng=4 ; same as tap 0
xmn5l d5l c5 vrefn vss sg13_lv_nmos w=2u l=0.13u ng=2 ; same as tap 0
xmp6h d6h c6b vrefp vrefp sg13_lv_pmos w=12u l=0.13u ng=4 ; same as tap 0
xmn6h d6h c6b vrefn vss sg13_lv_nmos w=2u l=0.13u ng=2 ; same as tap 0
xmp6l d6l c6 vrefp vrefp sg13_lv_pmos w=12u l=0.13u ng=4 ; same as tap 0
xmn6l d6l c6 vrefn vss sg13_lv_nmos w=2u l=0.13u ng=2 ; same as tap 0

* kickback caps
xckp sp vss cap_cmim w=4.1u l=4.1u ; 25 fF takes the comparator kick, as Bunif's
xckn sn vss cap_cmim w=4.1u l=4.1u ; same as sp

* A path of positive sign runs its p string to sp and its n string to sn, a
* negative one the other way round. The block below is rewritten by make fit4.
* fitted taps begin
* Fitted by make fit4 (scripts/fit4_schematic.py) on the extracted core at tt, code 13, commit a3523ec: NTF error 3.32% of its peak, 3.42% as built.
* k0, 196 squares, negative
xrk0p_1 x1n sp vss rppd w=0.5u l=98u b=0
xrk0n_1 x1p sn vss rppd w=0.5u l=98u b=0
* k1, 55 squares, positive
xrk1p_1 x2p sp vss rppd w=0.5u l=27.5u b=0
xrk1n_1 x2n sn vss rppd w=0.5u l=27.5u b=0
* fc0, 257 squares, positive
xrfc0p_1 d0h sp vss rppd w=0.5u l=128.5u b=0
xrfc0n_1 d0l sn vss rppd w=0.5u l=128.5u b=0
* fc1, 251 squares, negative
xrfc1p_1 d1l sp vss rppd w=0.5u l=125.5u b=0
xrfc1n_1 d1h sn vss rppd w=0.5u l=125.5u b=0
* fc2, 292 squares, positive
xrfc2p_1 d2h rfc2p_1 vss rppd w=0.5u l=73u b=0
xrfc2p_2 rfc2p_1 sp vss rppd w=0.5u l=73u b=0
xrfc2n_1 d2l rfc2n_1 vss rppd w=0.5u l=73u b=0
xrfc2n_2 rfc2n_1 sn vss rppd w=0.5u l=73u b=0
* fc3, 408 squares, negative
xrfc3p_1 d3l rfc3p_1 vss rppd w=0.5u l=102u b=0
xrfc3p_2 rfc3p_1 sp vss rppd w=0.5u l=102u b=0
xrfc3n_1 d3h rfc3n_1 vss rppd w=0.5u l=102u b=0
xrfc3n_2 rfc3n_1 sn vss rppd w=0.5u l=102u b=0
* fc4, 717 squares, positive
xrfc4p_1 d4h rfc4p_1 vss rppd w=0.5u l=119.5u b=0
xrfc4p_2 rfc4p_1 rfc4p_2 vss rppd w=0.5u l=119.5u b=0
xrfc4p_3 rfc4p_2 sp vss rppd w=0.5u l=119.5u b=0
xrfc4n_1 d4l rfc4n_1 vss rppd w=0.5u l=119.5u b=0
xrfc4n_2 rfc4n_1 rfc4n_2 vss rppd w=0.5u l=119.5u b=0
xrfc4n_3 rfc4n_2 sn vss rppd w=0.5u l=119.5u b=0
* fc5, 1792 squares, negative
xrfc5p_1 d5l rfc5p_1 vss rppd w=0.5u l=128u b=0
xrfc5p_2 rfc5p_1 rfc5p_2 vss rppd w=0.5u l=128u b=0
xrfc5p_3 rfc5p_2 rfc5p_3 vss rppd w=0.5u l=128u b=0
xrfc5p_4 rfc5p_3 rfc5p_4 vss rppd w=0.5u l=128u b=0
xrfc5p_5 rfc5p_4 rfc5p_5 vss rppd w=0.5u l=128u b=0
xrfc5p_6 rfc5p_5 rfc5p_6 vss rppd w=0.5u l=128u b=0
xrfc5p_7 rfc5p_6 sp vss rppd w=0.5u l=128u b=0
xrfc5n_1 d5h rfc5n_1 vss rppd w=0.5u l=128u b=0
xrfc5n_2 rfc5n_1 rfc5n_2 vss rppd w=0.5u l=128u b=0
xrfc5n_3 rfc5n_2 rfc5n_3 vss rppd w=0.5u l=128u b=0
xrfc5n_4 rfc5n_3 rfc5n_4 vss rppd w=0.5u l=128u b=0
xrfc5n_5 rfc5n_4 rfc5n_5 vss rppd w=0.5u l=128u b=0
xrfc5n_6 rfc5n_5 rfc5n_6 vss rppd w=0.5u l=128u b=0
xrfc5n_7 rfc5n_6 sn vss rppd w=0.5u l=128u b=0
* fc6, 8704 squares, positive
xrfc6p_1 d6h rfc6p_1 vss rppd w=0.5u l=136u b=0
xrfc6p_2 rfc6p_1 rfc6p_2 vss rppd w=0.5u l=136u b=0
xrfc6p_3 rfc6p_2 rfc6p_3 vss rppd w=0.5u l=136u b=0
xrfc6p_4 rfc6p_3 rfc6p_4 vss rppd w=0.5u l=136u b=0
xrfc6p_5 rfc6p_4 rfc6p_5 vss rppd w=0.5u l=136u b=0
xrfc6p_6 rfc6p_5 rfc6p_6 vss rppd w=0.5u l=136u b=0
xrfc6p_7 rfc6p_6 rfc6p_7 vss rppd w=0.5u l=136u b=0
xrfc6p_8 rfc6p_7 rfc6p_8 vss rppd w=0.5u l=136u b=0
xrfc6p_9 rfc6p_8 rfc6p_9 vss rppd w=0.5u l=136u b=0
xrfc6p_10 rfc6p_9 rfc6p_10 vss rppd w=0.5u l=136u b=0
xrfc6p_11 rfc6p_10 rfc6p_11 vss rppd w=0.5u l=136u b=0
xrfc6p_12 rfc6p_11 rfc6p_12 vss rppd w=0.5u l=136u b=0
xrfc6p_13 rfc6p_12 rfc6p_13 vss rppd w=0.5u l=136u b=0
xrfc6p_14 rfc6p_13 rfc6p_14 vss rppd w=0.5u l=136u b=0
xrfc6p_15 rfc6p_14 rfc6p_15 vss rppd w=0.5u l=136u b=0
xrfc6p_16 rfc6p_15 rfc6p_16 vss rppd w=0.5u l=136u b=0
xrfc6p_17 rfc6p_16 rfc6p_17 vss rppd w=0.5u l=136u b=0
xrfc6p_18 rfc6p_17 rfc6p_18 vss rppd w=0.5u l=136u b=0
xrfc6p_19 rfc6p_18 rfc6p_19 vss rppd w=0.5u l=136u b=0
xrfc6p_20 rfc6p_19 rfc6p_20 vss rppd w=0.5u l=136u b=0
xrfc6p_21 rfc6p_20 rfc6p_21 vss rppd w=0.5u l=136u b=0
xrfc6p_22 rfc6p_21 rfc6p_22 vss rppd w=0.5u l=136u b=0
xrfc6p_23 rfc6p_22 rfc6p_23 vss rppd w=0.5u l=136u b=0
xrfc6p_24 rfc6p_23 rfc6p_24 vss rppd w=0.5u l=136u b=0
xrfc6p_25 rfc6p_24 rfc6p_25 vss rppd w=0.5u l=136u b=0
xrfc6p_26 rfc6p_25 rfc6p_26 vss rppd w=0.5u l=136u b=0
xrfc6p_27 rfc6p_26 rfc6p_27 vss rppd w=0.5u l=136u b=0
xrfc6p_28 rfc6p_27 rfc6p_28 vss rppd w=0.5u l=136u b=0
xrfc6p_29 rfc6p_28 rfc6p_29 vss rppd w=0.5u l=136u b=0
xrfc6p_30 rfc6p_29 rfc6p_30 vss rppd w=0.5u l=136u b=0
xrfc6p_31 rfc6p_30 rfc6p_31 vss rppd w=0.5u l=136u b=0
xrfc6p_32 rfc6p_31 sp vss rppd w=0.5u l=136u b=0
xrfc6n_1 d6l rfc6n_1 vss rppd w=0.5u l=136u b=0
xrfc6n_2 rfc6n_1 rfc6n_2 vss rppd w=0.5u l=136u b=0
xrfc6n_3 rfc6n_2 rfc6n_3 vss rppd w=0.5u l=136u b=0
xrfc6n_4 rfc6n_3 rfc6n_4 vss rppd w=0.5u l=136u b=0
xrfc6n_5 rfc6n_4 rfc6n_5 vss rppd w=0.5u l=136u b=0
xrfc6n_6 rfc6n_5 rfc6n_6 vss rppd w=0.5u l=136u b=0
xrfc6n_7 rfc6n_6 rfc6n_7 vss rppd w=0.5u l=136u b=0
xrfc6n_8 rfc6n_7 rfc6n_8 vss rppd w=0.5u l=136u b=0
xrfc6n_9 rfc6n_8 rfc6n_9 vss rppd w=0.5u l=136u b=0
xrfc6n_10 rfc6n_9 rfc6n_10 vss rppd w=0.5u l=136u b=0
xrfc6n_11 rfc6n_10 rfc6n_11 vss rppd w=0.5u l=136u b=0
xrfc6n_12 rfc6n_11 rfc6n_12 vss rppd w=0.5u l=136u b=0
xrfc6n_13 rfc6n_12 rfc6n_13 vss rppd w=0.5u l=136u b=0
xrfc6n_14 rfc6n_13 rfc6n_14 vss rppd w=0.5u l=136u b=0
xrfc6n_15 rfc6n_14 rfc6n_15 vss rppd w=0.5u l=136u b=0
xrfc6n_16 rfc6n_15 rfc6n_16 vss rppd w=0.5u l=136u b=0
xrfc6n_17 rfc6n_16 rfc6n_17 vss rppd w=0.5u l=136u b=0
xrfc6n_18 rfc6n_17 rfc6n_18 vss rppd w=0.5u l=136u b=0
xrfc6n_19 rfc6n_18 rfc6n_19 vss rppd w=0.5u l=136u b=0
xrfc6n_20 rfc6n_19 rfc6n_20 vss rppd w=0.5u l=136u b=0
xrfc6n_21 rfc6n_20 rfc6n_21 vss rppd w=0.5u l=136u b=0
xrfc6n_22 rfc6n_21 rfc6n_22 vss rppd w=0.5u l=136u b=0
xrfc6n_23 rfc6n_22 rfc6n_23 vss rppd w=0.5u l=136u b=0
xrfc6n_24 rfc6n_23 rfc6n_24 vss rppd w=0.5u l=136u b=0
xrfc6n_25 rfc6n_24 rfc6n_25 vss rppd w=0.5u l=136u b=0
xrfc6n_26 rfc6n_25 rfc6n_26 vss rppd w=0.5u l=136u b=0
xrfc6n_27 rfc6n_26 rfc6n_27 vss rppd w=0.5u l=136u b=0
xrfc6n_28 rfc6n_27 rfc6n_28 vss rppd w=0.5u l=136u b=0
xrfc6n_29 rfc6n_28 rfc6n_29 vss rppd w=0.5u l=136u b=0
xrfc6n_30 rfc6n_29 rfc6n_30 vss rppd w=0.5u l=136u b=0
xrfc6n_31 rfc6n_30 rfc6n_31 vss rppd w=0.5u l=136u b=0
xrfc6n_32 rfc6n_31 sn vss rppd w=0.5u l=136u b=0
* fitted taps end

* wire loads
xcw1 sp vss cparasitic c=5f
xcw2 sn vss cparasitic c=5f
.ends bunif_fcdac7
