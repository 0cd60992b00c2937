* Bunif trim bank
.subckt bunif_trim top bot d0 d1 d2 d3 d4 vdd vss

* fixed part
xcfix top bot cap_cmim w=29.11u l=29.11u                    ; 1.28 pF, centres the corners of the drawn core in the code range

* binary units, switched at the virtual-ground plate
* An off unit floats on its switch junction, so it adds only a few fF and never loads the op-amp output.

* bit 0
xc0_0 top plate0 cap_cmim w=4.62u l=4.62u                   ; 32 fF unit, a step of 1.6% of the code 16 capacitance
xsw0 plate0 d0 bot vss sg13_lv_nmos w=1u l=0.13u ng=1       ; 1u per 1 unit, the same RC for every bit

* bit 1
xc1_0 top plate1 cap_cmim w=4.62u l=4.62u                   ; unit copy
xc1_1 top plate1 cap_cmim w=4.62u l=4.62u                   ; unit copy
xsw1 plate1 d1 bot vss sg13_lv_nmos w=2u l=0.13u ng=1       ; 2u per 2 units, the same RC for every bit

* bit 2
xc2_0 top plate2 cap_cmim w=4.62u l=4.62u                   ; unit copy
xc2_1 top plate2 cap_cmim w=4.62u l=4.62u                   ; unit copy
xc2_2 top plate2 cap_cmim w=4.62u l=4.62u                   ; unit copy
xc2_3 top plate2 cap_cmim w=4.62u l=4.62u                   ; unit copy
xsw2 plate2 d2 bot vss sg13_lv_nmos w=4u l=0.13u ng=2       ; 4u per 4 units, the same RC for every bit

* bit 3
xc3_0 top plate3 cap_cmim w=4.62u l=4.62u                   ; unit copy
xc3_1 top plate3 cap_cmim w=4.62u l=4.62u                   ; unit copy
xc3_2 top plate3 cap_cmim w=4.62u l=4.62u                   ; unit copy
xc3_3 top plate3 cap_cmim w=4.62u l=4.62u                   ; unit copy
xc3_4 top plate3 cap_cmim w=4.62u l=4.62u                   ; unit copy
xc3_5 top plate3 cap_cmim w=4.62u l=4.62u                   ; unit copy
xc3_6 top plate3 cap_cmim w=4.62u l=4.62u                   ; unit copy
xc3_7 top plate3 cap_cmim w=4.62u l=4.62u                   ; unit copy
xsw3 plate3 d3 bot vss sg13_lv_nmos w=8u l=0.13u ng=4       ; 8u per 8 units, the same RC for every bit

* bit 4
xc4_0 top plate4 cap_cmim w=4.62u l=4.62u                   ; unit copy
xc4_1 top plate4 cap_cmim w=4.62u l=4.62u                   ; unit copy
xc4_2 top plate4 cap_cmim w=4.62u l=4.62u                   ; unit copy
xc4_3 top plate4 cap_cmim w=4.62u l=4.62u                   ; unit copy
xc4_4 top plate4 cap_cmim w=4.62u l=4.62u                   ; unit copy
xc4_5 top plate4 cap_cmim w=4.62u l=4.62u                   ; unit copy
xc4_6 top plate4 cap_cmim w=4.62u l=4.62u                   ; unit copy
xc4_7 top plate4 cap_cmim w=4.62u l=4.62u                   ; unit copy
xc4_8 top plate4 cap_cmim w=4.62u l=4.62u                   ; unit copy
xc4_9 top plate4 cap_cmim w=4.62u l=4.62u                   ; unit copy
xc4_10 top plate4 cap_cmim w=4.62u l=4.62u                  ; unit copy
xc4_11 top plate4 cap_cmim w=4.62u l=4.62u                  ; unit copy
xc4_12 top plate4 cap_cmim w=4.62u l=4.62u                  ; unit copy
xc4_13 top plate4 cap_cmim w=4.62u l=4.62u                  ; unit copy
xc4_14 top plate4 cap_cmim w=4.62u l=4.62u                  ; unit copy
xc4_15 top plate4 cap_cmim w=4.62u l=4.62u                  ; unit copy
xsw4 plate4 d4 bot vss sg13_lv_nmos w=16u l=0.13u ng=8      ; 16u per 16 units, the same RC for every bit

.ends bunif_trim
