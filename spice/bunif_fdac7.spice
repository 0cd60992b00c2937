* 7-tap F DAC
.subckt bunif_fdac7 t0 t1 t2 t3 t4 t5 t6 t0b t1b t2b t3b t4b t5b t6b xp xn vrefp vrefn vdd vss params: scale=1

* The taps swing 56 mV times scale about vcm instead of 0.35 V. At full swing
* F1's 2-unit taps would be 2.25 Mohm strings several mm long, whose own RC
* (about 90 ns) smears the pulses and whose capacitance loads the virtual
* grounds. At 56 mV every tap string is at most 360 kohm, the size of Bunif's
* taps. F2 must carry about 3 times F1's current (k1*k2 over k1 through R12),
* and takes it from a larger swing on the same strings, because 3 times the
* conductance on v2 moved resonator 2's notch 1.2% below resonator 1's at tt.

* drive levels
xrt1 vrefp vfp vss rppd w=2u l=38.43u b=0 ; 5 kohm, 58 uA through the divider at scale 1
* Rm is solved for the swing, 2 kohm at scale 1, with the taps' 50 uS on each level
xrm vfp vfn vss rppd w=2u l={(2/(0.35/(5000*0.056*scale)-1/5000-50e-6)-35)/129.2*1u} b=0
xrt2 vfn vrefn vss rppd w=2u l=38.43u b=0 ; matched to xrt1
xcfp vfp vss cap_cmim w=36.5u l=36.5u ; holds the level through the switching edges
xcfn vfn vss cap_cmim w=36.5u l=36.5u ; matched to xcfp

* tap switches
* NMOS alone passes both levels with 0.6 V or more of gate drive at tt. The
* widths follow the tap conductance, so on-resistance stays near 1% of every tap.
xs0hp d0h t0 vfp vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; 2 units, 0.25u a unit
xs0hn d0h t0b vfn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; 2 units
xs0lp d0l t0b vfp vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; 2 units
xs0ln d0l t0 vfn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; 2 units
xs1hp d1h t1 vfp vss sg13_lv_nmos w=1.25u l=0.13u ng=1 ; 5 units
xs1hn d1h t1b vfn vss sg13_lv_nmos w=1.25u l=0.13u ng=1 ; 5 units
xs1lp d1l t1b vfp vss sg13_lv_nmos w=1.25u l=0.13u ng=1 ; 5 units
xs1ln d1l t1 vfn vss sg13_lv_nmos w=1.25u l=0.13u ng=1 ; 5 units
xs2hp d2h t2 vfp vss sg13_lv_nmos w=1.75u l=0.13u ng=1 ; 7 units
xs2hn d2h t2b vfn vss sg13_lv_nmos w=1.75u l=0.13u ng=1 ; 7 units
xs2lp d2l t2b vfp vss sg13_lv_nmos w=1.75u l=0.13u ng=1 ; 7 units
xs2ln d2l t2 vfn vss sg13_lv_nmos w=1.75u l=0.13u ng=1 ; 7 units
xs3hp d3h t3 vfp vss sg13_lv_nmos w=2u l=0.13u ng=1 ; 8 units
xs3hn d3h t3b vfn vss sg13_lv_nmos w=2u l=0.13u ng=1 ; 8 units
xs3lp d3l t3b vfp vss sg13_lv_nmos w=2u l=0.13u ng=1 ; 8 units
xs3ln d3l t3 vfn vss sg13_lv_nmos w=2u l=0.13u ng=1 ; 8 units
xs4hp d4h t4 vfp vss sg13_lv_nmos w=1.75u l=0.13u ng=1 ; 7 units
xs4hn d4h t4b vfn vss sg13_lv_nmos w=1.75u l=0.13u ng=1 ; 7 units
xs4lp d4l t4b vfp vss sg13_lv_nmos w=1.75u l=0.13u ng=1 ; 7 units
xs4ln d4l t4 vfn vss sg13_lv_nmos w=1.75u l=0.13u ng=1 ; 7 units
xs5hp d5h t5 vfp vss sg13_lv_nmos w=1.25u l=0.13u ng=1 ; 5 units
xs5hn d5h t5b vfn vss sg13_lv_nmos w=1.25u l=0.13u ng=1 ; 5 units
xs5lp d5l t5b vfp vss sg13_lv_nmos w=1.25u l=0.13u ng=1 ; 5 units
xs5ln d5l t5 vfn vss sg13_lv_nmos w=1.25u l=0.13u ng=1 ; 5 units
xs6hp d6h t6 vfp vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; 2 units
xs6hn d6h t6b vfn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; 2 units
xs6lp d6l t6b vfp vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; 2 units
xs6ln d6l t6 vfn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; 2 units

* tap strings
* A positive tap runs its h string to xp and its l string to xn, a negative tap
* the other way round. One unit is 720 kohm, so tap k is 720 kohm over
* its unit count, cut into segments of 70 to 105 kohm to keep the string's RC.
* tap 0, 2 units, positive
xr0p_1 d0h r0p_1 vss rppd w=0.5u l=176.96u b=0 ; 90.0 kohm
xr0p_2 r0p_1 r0p_2 vss rppd w=0.5u l=176.96u b=0
xr0p_3 r0p_2 r0p_3 vss rppd w=0.5u l=176.96u b=0
xr0p_4 r0p_3 xp vss rppd w=0.5u l=176.96u b=0
xr0n_1 d0l r0n_1 vss rppd w=0.5u l=176.96u b=0
xr0n_2 r0n_1 r0n_2 vss rppd w=0.5u l=176.96u b=0
xr0n_3 r0n_2 r0n_3 vss rppd w=0.5u l=176.96u b=0
xr0n_4 r0n_3 xn vss rppd w=0.5u l=176.96u b=0
* tap 1, 5 units, negative
xr1p_1 d1l r1p_1 vss rppd w=0.5u l=141.51u b=0 ; 72.0 kohm
xr1p_2 r1p_1 xp vss rppd w=0.5u l=141.51u b=0
xr1n_1 d1h r1n_1 vss rppd w=0.5u l=141.51u b=0
xr1n_2 r1n_1 xn vss rppd w=0.5u l=141.51u b=0
* tap 2, 7 units, positive
xr2p_1 d2h xp vss rppd w=0.5u l=202.28u b=0 ; 102.9 kohm
xr2n_1 d2l xn vss rppd w=0.5u l=202.28u b=0
* tap 3, 8 units, negative
xr3p_1 d3l xp vss rppd w=0.5u l=176.96u b=0 ; 90.0 kohm
xr3n_1 d3h xn vss rppd w=0.5u l=176.96u b=0
* tap 4, 7 units, positive
xr4p_1 d4h xp vss rppd w=0.5u l=202.28u b=0 ; 102.9 kohm
xr4n_1 d4l xn vss rppd w=0.5u l=202.28u b=0
* tap 5, 5 units, negative
xr5p_1 d5l r5p_1 vss rppd w=0.5u l=141.51u b=0 ; 72.0 kohm
xr5p_2 r5p_1 xp vss rppd w=0.5u l=141.51u b=0
xr5n_1 d5h r5n_1 vss rppd w=0.5u l=141.51u b=0
xr5n_2 r5n_1 xn vss rppd w=0.5u l=141.51u b=0
* tap 6, 2 units, positive
xr6p_1 d6h r6p_1 vss rppd w=0.5u l=176.96u b=0 ; 90.0 kohm
xr6p_2 r6p_1 r6p_2 vss rppd w=0.5u l=176.96u b=0
xr6p_3 r6p_2 r6p_3 vss rppd w=0.5u l=176.96u b=0
xr6p_4 r6p_3 xp vss rppd w=0.5u l=176.96u b=0
xr6n_1 d6l r6n_1 vss rppd w=0.5u l=176.96u b=0
xr6n_2 r6n_1 r6n_2 vss rppd w=0.5u l=176.96u b=0
xr6n_3 r6n_2 r6n_3 vss rppd w=0.5u l=176.96u b=0
xr6n_4 r6n_3 xn vss rppd w=0.5u l=176.96u b=0
.ends bunif_fdac7
