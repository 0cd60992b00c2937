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
* Fitted by make fit4 (scripts/fit4_schematic.py) on the extracted core at tt, code 13, commit 6e4b086: NTF error 3.34% of its peak, 3.35% as built.
* k0, 394 squares, negative
xrk0p_1 x1n rk0p_1 vss rppd w=0.5u l=98.5u b=0
xrk0p_2 rk0p_1 sp vss rppd w=0.5u l=98.5u b=0
xrk0n_1 x1p rk0n_1 vss rppd w=0.5u l=98.5u b=0
xrk0n_2 rk0n_1 sn vss rppd w=0.5u l=98.5u b=0
* k1, 110 squares, positive
xrk1p_1 x2p sp vss rppd w=0.5u l=55u b=0
xrk1n_1 x2n sn vss rppd w=0.5u l=55u b=0
* fc0, 510 squares, positive
xrfc0p_1 d0h rfc0p_1 vss rppd w=0.5u l=127.5u b=0
xrfc0p_2 rfc0p_1 sp vss rppd w=0.5u l=127.5u b=0
xrfc0n_1 d0l rfc0n_1 vss rppd w=0.5u l=127.5u b=0
xrfc0n_2 rfc0n_1 sn vss rppd w=0.5u l=127.5u b=0
* fc1, 498 squares, negative
xrfc1p_1 d1l rfc1p_1 vss rppd w=0.5u l=124.5u b=0
xrfc1p_2 rfc1p_1 sp vss rppd w=0.5u l=124.5u b=0
xrfc1n_1 d1h rfc1n_1 vss rppd w=0.5u l=124.5u b=0
xrfc1n_2 rfc1n_1 sn vss rppd w=0.5u l=124.5u b=0
* fc2, 579 squares, positive
xrfc2p_1 d2h rfc2p_1 vss rppd w=0.5u l=96.5u b=0
xrfc2p_2 rfc2p_1 rfc2p_2 vss rppd w=0.5u l=96.5u b=0
xrfc2p_3 rfc2p_2 sp vss rppd w=0.5u l=96.5u b=0
xrfc2n_1 d2l rfc2n_1 vss rppd w=0.5u l=96.5u b=0
xrfc2n_2 rfc2n_1 rfc2n_2 vss rppd w=0.5u l=96.5u b=0
xrfc2n_3 rfc2n_2 sn vss rppd w=0.5u l=96.5u b=0
* fc3, 813 squares, negative
xrfc3p_1 d3l rfc3p_1 vss rppd w=0.5u l=135.5u b=0
xrfc3p_2 rfc3p_1 rfc3p_2 vss rppd w=0.5u l=135.5u b=0
xrfc3p_3 rfc3p_2 sp vss rppd w=0.5u l=135.5u b=0
xrfc3n_1 d3h rfc3n_1 vss rppd w=0.5u l=135.5u b=0
xrfc3n_2 rfc3n_1 rfc3n_2 vss rppd w=0.5u l=135.5u b=0
xrfc3n_3 rfc3n_2 sn vss rppd w=0.5u l=135.5u b=0
* fc4, 1434 squares, positive
xrfc4p_1 d4h rfc4p_1 vss rppd w=0.5u l=119.5u b=0
xrfc4p_2 rfc4p_1 rfc4p_2 vss rppd w=0.5u l=119.5u b=0
xrfc4p_3 rfc4p_2 rfc4p_3 vss rppd w=0.5u l=119.5u b=0
xrfc4p_4 rfc4p_3 rfc4p_4 vss rppd w=0.5u l=119.5u b=0
xrfc4p_5 rfc4p_4 rfc4p_5 vss rppd w=0.5u l=119.5u b=0
xrfc4p_6 rfc4p_5 sp vss rppd w=0.5u l=119.5u b=0
xrfc4n_1 d4l rfc4n_1 vss rppd w=0.5u l=119.5u b=0
xrfc4n_2 rfc4n_1 rfc4n_2 vss rppd w=0.5u l=119.5u b=0
xrfc4n_3 rfc4n_2 rfc4n_3 vss rppd w=0.5u l=119.5u b=0
xrfc4n_4 rfc4n_3 rfc4n_4 vss rppd w=0.5u l=119.5u b=0
xrfc4n_5 rfc4n_4 rfc4n_5 vss rppd w=0.5u l=119.5u b=0
xrfc4n_6 rfc4n_5 sn vss rppd w=0.5u l=119.5u b=0
* fc5, 3612 squares, negative
xrfc5p_1 d5l rfc5p_1 vss rppd w=0.5u l=129u b=0
xrfc5p_2 rfc5p_1 rfc5p_2 vss rppd w=0.5u l=129u b=0
xrfc5p_3 rfc5p_2 rfc5p_3 vss rppd w=0.5u l=129u b=0
xrfc5p_4 rfc5p_3 rfc5p_4 vss rppd w=0.5u l=129u b=0
xrfc5p_5 rfc5p_4 rfc5p_5 vss rppd w=0.5u l=129u b=0
xrfc5p_6 rfc5p_5 rfc5p_6 vss rppd w=0.5u l=129u b=0
xrfc5p_7 rfc5p_6 rfc5p_7 vss rppd w=0.5u l=129u b=0
xrfc5p_8 rfc5p_7 rfc5p_8 vss rppd w=0.5u l=129u b=0
xrfc5p_9 rfc5p_8 rfc5p_9 vss rppd w=0.5u l=129u b=0
xrfc5p_10 rfc5p_9 rfc5p_10 vss rppd w=0.5u l=129u b=0
xrfc5p_11 rfc5p_10 rfc5p_11 vss rppd w=0.5u l=129u b=0
xrfc5p_12 rfc5p_11 rfc5p_12 vss rppd w=0.5u l=129u b=0
xrfc5p_13 rfc5p_12 rfc5p_13 vss rppd w=0.5u l=129u b=0
xrfc5p_14 rfc5p_13 sp vss rppd w=0.5u l=129u b=0
xrfc5n_1 d5h rfc5n_1 vss rppd w=0.5u l=129u b=0
xrfc5n_2 rfc5n_1 rfc5n_2 vss rppd w=0.5u l=129u b=0
xrfc5n_3 rfc5n_2 rfc5n_3 vss rppd w=0.5u l=129u b=0
xrfc5n_4 rfc5n_3 rfc5n_4 vss rppd w=0.5u l=129u b=0
xrfc5n_5 rfc5n_4 rfc5n_5 vss rppd w=0.5u l=129u b=0
xrfc5n_6 rfc5n_5 rfc5n_6 vss rppd w=0.5u l=129u b=0
xrfc5n_7 rfc5n_6 rfc5n_7 vss rppd w=0.5u l=129u b=0
xrfc5n_8 rfc5n_7 rfc5n_8 vss rppd w=0.5u l=129u b=0
xrfc5n_9 rfc5n_8 rfc5n_9 vss rppd w=0.5u l=129u b=0
xrfc5n_10 rfc5n_9 rfc5n_10 vss rppd w=0.5u l=129u b=0
xrfc5n_11 rfc5n_10 rfc5n_11 vss rppd w=0.5u l=129u b=0
xrfc5n_12 rfc5n_11 rfc5n_12 vss rppd w=0.5u l=129u b=0
xrfc5n_13 rfc5n_12 rfc5n_13 vss rppd w=0.5u l=129u b=0
xrfc5n_14 rfc5n_13 sn vss rppd w=0.5u l=129u b=0
* fc6, left open
* fitted taps end

* wire loads
xcw1 sp vss cparasitic c=5f
xcw2 sn vss cparasitic c=5f
.ends bunif_fcdac7
