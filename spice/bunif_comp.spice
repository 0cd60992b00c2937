* StrongARM comparator
.subckt bunif_comp clk inp inn q qb vdd vss

* clock driver
xinvclk clkb clk vdd vss sg13g2_inv_2 ; drives the tail and two reset gates

* tail switch
* The tail is a hard switch, so the tail node reaches the supply about 0.1 ns
* after the edge and the input pair alone sets the current.
xm0 tail clkb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u ; on-resistance well under the pair's

* input pair
* The pair and the latch PMOS sit in their own well on the tail, so the body
* effect does not eat the headroom at 1.08 V with 0.40 V inputs.
xm1 dn inp tail tail sg13_lv_pmos w=16u l=0.3u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u ; 4.8 um2 for offset, short L for little gate charge on the tail
xm2 dp inn tail tail sg13_lv_pmos w=16u l=0.3u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u ; same as xm1

* regenerative latch
xm3 outp outn dp tail sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u ; minimum L for gm, its offset is divided by the pair's gain
xm4 outn outp dn tail sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u ; same as xm3
xm5 outp outn vss vss sg13_lv_nmos w=2u l=0.15u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; regenerates near 0.5 V at ss_cold, where both pairs are barely on
xm6 outn outp vss vss sg13_lv_nmos w=2u l=0.15u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; same as xm5

* output reset
* Only the outputs are reset. The pair's drains then discharge through the
* latch PMOS to about one PMOS threshold and start the next decision there,
* which removes the slow first phase and most of the kick on the inputs.
xm7 outp clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; minimum, the reset has half a cycle
xm8 outn clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; minimum, the reset has half a cycle

* set and reset drivers
* Both StrongARM outputs are low in reset, so the inverters hold the NAND
* latch inputs high and q keeps the last decision through the reset phase.
xinvp setb outp vdd vss sg13g2_inv_1 ; equal small loads on both latch nodes
xinvn resetb outn vdd vss sg13g2_inv_1 ; equal small loads on both latch nodes

* SR latch
xnandq q setb qb vdd vss sg13g2_nand2_1 ; drives one flop and one mux input
xnandqb qb resetb q vdd vss sg13g2_nand2_1 ; same as the q side

* wire loads
xcw1 tail vss cparasitic c=2f
xcw2 dp vss cparasitic c=1f
xcw3 dn vss cparasitic c=1f
xcw4 outp vss cparasitic c=1f
xcw5 outn vss cparasitic c=1f
xcw6 clkb vss cparasitic c=3f
.ends
