* Bunif resonator core
.subckt bunif_res xp xn ap an outp outn vcm ibias d0 d1 d2 d3 d4 osc vdd vss

* op-amp
* Its inputs have their own pins, joined to the virtual grounds one level up, so that
* the loop can be broken inside the drawn core.
xamp ap an outp outn vcm ibias vdd vss bunif_opamp

* own-side feedback Rn || Cn
xrn1a outn rnp vss rppd w=2u l=37.1u b=0                    ; Rn is two units 2.4% shorter than Rp, part of the Q-tuning skew
xrn1b rnp xp vss rppd w=2u l=37.1u b=0                      ; second Rn unit
xcn1 outn xp d0 d1 d2 d3 d4 vdd vss bunif_trim
xrn2a outp rnn vss rppd w=2u l=37.1u b=0                    ; matched to xrn1a
xrn2b rnn xn vss rppd w=2u l=37.1u b=0                      ; matched to xrn1b
xcn2 outp xn d0 d1 d2 d3 d4 vdd vss bunif_trim

* cross branch Rp then Cp
xrp1 outp midp vss rppd w=2u l=38u b=0                      ; 5 kohm, 76 um2 for a damping spread under 0.001
xcp1a midp xp d0 d1 d2 d3 d4 vdd vss bunif_trim
xcp1b midp xp d0 d1 d2 d3 d4 vdd vss bunif_trim
xrp2 outn midn vss rppd w=2u l=38u b=0                      ; matched to xrp1
xcp2a midn xn d0 d1 d2 d3 d4 vdd vss bunif_trim
xcp2b midn xn d0 d1 d2 d3 d4 vdd vss bunif_trim

* Q-tuning skew
* The drawn core's wiring and trim-plate capacitance damps the resonator by
* +0.005 to +0.02, most at the low codes. A fixed cap above 2Cn cancels that
* share, because it too acts most where the trim capacitance is smallest, and
* Rn below 2Rp takes back the excess at every code. Both were fitted on the
* extracted core at ss_hot and ff_cold.
xcq1 midp xp cap_cmim w=13.5u l=13.5u                       ; 280 fF above 2Cn
xcq2 midn xn cap_cmim w=13.5u l=13.5u                       ; matched to xcq1

* oscillation cell bias
* Off when osc is low, because the PMOS diode is pulled to vdd and every tail and sink loses its gate drive.
xmon obias ibias vss vss sg13_lv_nmos w=5u l=2u ng=1        ; 10 uA copy of the op-amp reference
xmos opbias osc obias vss sg13_lv_nmos w=2u l=0.13u ng=1    ; enable switch, small VDS
xmod opbias opbias vdd vdd sg13_lv_pmos w=6.4u l=1u ng=2    ; diode, sets each tail at 1/6.4 of 10 uA
xmoff opbias osc vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1   ; holds the tails off in modulator mode
xmob onbias opbias vdd vdd sg13_lv_pmos w=1u l=1u ng=1      ; one tail current into the sink diode
xmnd onbias onbias vss vss sg13_lv_nmos w=1u l=1u ng=1      ; sink diode

* negative damping pairs across each Rp
* Each pair senses the voltage across its Rp (output to midpoint), which is the Cp branch current. A pair on
* the midpoints alone would move w0 instead of damping.
xmot1 otailp opbias vdd vdd sg13_lv_pmos w=1u l=1u ng=1     ; 1.8 uA tail, limits the injected current
xmo1 xn outp otailp vdd sg13_lv_pmos w=2u l=0.5u ng=1       ; weak inversion, gm near 19 uS gives G*Rp = 0.09
xmo2 xp midp otailp vdd sg13_lv_pmos w=2u l=0.5u ng=1       ; matched to xmo1
xmot2 otailn opbias vdd vdd sg13_lv_pmos w=1u l=1u ng=1     ; matched to xmot1
xmo3 xp outn otailn vdd sg13_lv_pmos w=2u l=0.5u ng=1       ; matched to xmo1
xmo4 xn midn otailn vdd sg13_lv_pmos w=2u l=0.5u ng=1       ; matched to xmo1
xmk1 xp onbias vss vss sg13_lv_nmos w=1u l=1u ng=1          ; returns the pair current from xp
xmk2 xn onbias vss vss sg13_lv_nmos w=1u l=1u ng=1          ; matched to xmk1

* positive damping that sets the amplitude
* Ra across Cp and Rb across Rn damp by about +0.07. Rb = 2Ra would leave w0 alone with an ideal op-amp, and
* Rb = 2.14 Ra instead lowers w0 slightly to cancel the pull of the pairs through the real op-amp and
* the drawn core.
xrd1 midp dp1 vss rppd w=0.5u l=149.7u b=0                  ; Ra = 77 kohm, 3/4 of the pair gm sets the amplitude
xsd1 dp1 osc xp vss sg13_lv_nmos w=1u l=0.13u ng=1          ; switch at the virtual ground
xrd2a outn dp2a vss rppd w=0.5u l=160.5u b=0                ; Rb = 165 kohm as two 82 kohm units
xrd2b dp2a dp2 vss rppd w=0.5u l=160.5u b=0                 ; second unit of Rb
xsd2 dp2 osc xp vss sg13_lv_nmos w=1u l=0.13u ng=1          ; matched to xsd1
xrd3 midn dp3 vss rppd w=0.5u l=149.7u b=0                  ; matched to xrd1
xsd3 dp3 osc xn vss sg13_lv_nmos w=1u l=0.13u ng=1          ; matched to xsd1
xrd4a outp dp4a vss rppd w=0.5u l=160.5u b=0                ; matched to xrd2a
xrd4b dp4a dp4 vss rppd w=0.5u l=160.5u b=0                 ; matched to xrd2b
xsd4 dp4 osc xn vss sg13_lv_nmos w=1u l=0.13u ng=1          ; matched to xsd1

.ends bunif_res
