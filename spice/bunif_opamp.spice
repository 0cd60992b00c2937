* Bunif resonator op-amp
.subckt bunif_opamp inp inn outp outn vcm ibias vdd vss

* bias reference
xmb0 ibias ibias vss vss sg13_lv_nmos w=5u l=2u ng=1        ; 10 uA diode, L=2u as the first-stage loads
xmb1 pbias ibias vss vss sg13_lv_nmos w=5u l=2u ng=1        ; copies 10 uA into the PMOS diode
xmb2 pbias pbias vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1      ; 2.5 uA/um keeps every PMOS source near 0.1 V VDSAT
xmb3 ptail ibias vss vss sg13_lv_nmos w=5u l=2u ng=1        ; second 10 uA copy for the tail diode
xmb4 ptail ptail vdd vdd sg13_lv_pmos w=12.5u l=1u ng=2     ; tail diode, L=1u like the tail
xmr nfix ptail vdd vdd sg13_lv_pmos w=25u l=1u ng=4          ; 20 uA replica of a quarter of the tail
xmrd nfix nfix vss vss sg13_lv_nmos w=10u l=2u ng=2         ; sets the fixed loads equal to the replica

* input stage
xmtail tail ptail vdd vdd sg13_lv_pmos w=200u l=1u ng=32    ; 160 uA, 0.8 uA/um keeps VDSAT low for ss_cold headroom
xm1 firstp inp tail tail sg13_lv_pmos w=192u l=0.5u ng=24    ; own well on the tail removes the body effect, 192u for |VGS| near 0.49 V at ss_cold
xm2 firstn inn tail tail sg13_lv_pmos w=192u l=0.5u ng=24    ; matched to xm1
xm3 firstn nfix vss vss sg13_lv_nmos w=10u l=2u ng=2        ; fixed 20 uA of the load, L=2u for first-stage gain
xm4 firstp nfix vss vss sg13_lv_nmos w=10u l=2u ng=2        ; matched to xm3
xm3c firstn ncmfb vss vss sg13_lv_nmos w=10u l=1u ng=2      ; CMFB share of 60 uA, L=1u keeps the control node pole near 150 MHz
xm4c firstp ncmfb vss vss sg13_lv_nmos w=10u l=1u ng=2      ; matched to xm3c

* output stage
xm5 outp firstp vss vss sg13_lv_nmos w=96u l=0.4u ng=16     ; 380 uA, gm near 6 mS, L=0.4u for gain into the 7 kohm load
xm6 outn firstn vss vss sg13_lv_nmos w=96u l=0.4u ng=16     ; matched to xm5
xm7 outp pbias vdd vdd sg13_lv_pmos w=136u l=0.5u ng=34     ; 380 uA source, 34 diode copies
xm8 outn pbias vdd vdd sg13_lv_pmos w=136u l=0.5u ng=34     ; matched to xm7

* Miller compensation
xcc1 zerop outp cap_cmim w=23.1u l=23.1u                    ; 0.8 pF sets the loaded GBW near 130 MHz
xcc2 zeron outn cap_cmim w=23.1u l=23.1u                    ; matched to xcc1
xrz1 firstp zerop vss rppd w=2u l=2u b=0                    ; about 1/gm of xm5, cancels the right-half-plane zero
xrz2 firstn zeron vss rppd w=2u l=2u b=0                    ; matched to xrz1

* output common-mode sense
xrs1 outp cmsense vss rppd w=0.5u l=154u b=0                ; 80 kohm, light next to the 7 kohm DC load
xrs2 outn cmsense vss rppd w=0.5u l=154u b=0                ; matched to xrs1
xcs1 outp cmsense cap_cmim w=8u l=8u                        ; 100 fF bypass keeps the sense pole well above the CM loop
xcs2 outn cmsense cap_cmim w=8u l=8u                        ; matched to xcs1

* common-mode amplifier
xmctail ctail ptail vdd vdd sg13_lv_pmos w=75u l=1u ng=12   ; 60 uA tail from the input tail diode, so the CMFB share tracks the pair
xmc1 ncmfb cmsense ctail ctail sg13_lv_pmos w=96u l=0.5u ng=24 ; own well on the tail, wide for low |VGS|, keeps 50 mV on the CMFB tail at 1.08 V
xmc2 ndump vcm ctail ctail sg13_lv_pmos w=96u l=0.5u ng=24 ; reference side, matched to xmc1
xmd1 ncmfb ncmfb vss vss sg13_lv_nmos w=5u l=1u ng=1        ; 30 uA diode, copied 1:2 into xm3c and xm4c
xmd2 ndump ndump vss vss sg13_lv_nmos w=5u l=1u ng=1        ; matched to xmd1

* start-up
* The outputs can latch near vdd with the inputs pulled up through Rn and the PMOS pair off, and the NMOS
* loads can only pull the first stage down. xms1 holds kick at vdd while the sensed output common mode is
* well below vdd. Near vdd it turns off, kick falls and the first stage is pulled up.
xms1 kick cmsense vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1      ; tens of uA at 0.40 V, off within |VTP| of vdd
xms2 kick ibias vss vss sg13_lv_nmos w=1u l=2u ng=1         ; 2 uA pulls kick down once xms1 is off
xms3 firstp kick vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1     ; pull-up, overcomes the fixed load
xms4 firstn kick vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1     ; matched to xms3

.ends bunif_opamp
