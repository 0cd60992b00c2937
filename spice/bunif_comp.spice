* StrongARM comparator
.subckt bunif_comp clk inp inn q qb vdd vss

* clock driver
xinvclk clkb clk vdd vss sg13g2_inv_2 ; drives the tail and four reset gates

* tail switch
* Keep the tail switch weak. It holds the input pair near weak inversion, which
* raises the gain ahead of the latch and cuts the latch's share of the offset.
xm0 tail clkb vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 ; long and narrow to limit the tail current

* input pair
* The pair and the latch PMOS sit in their own well on the tail, so the body
* effect does not eat the headroom at 1.08 V with 0.40 V inputs.
xm1 dn inp tail tail sg13_lv_pmos w=16u l=0.5u ng=4 ; area for 0.8 mV sigma Vt, long L for a low |VTP|
xm2 dp inn tail tail sg13_lv_pmos w=16u l=0.5u ng=4 ; same as xm1

* regenerative latch
xm3 outp outn dp tail sg13_lv_pmos w=4u l=0.3u ng=2 ; area for 2 mV sigma Vt, a fifth of it reaches the input
xm4 outn outp dn tail sg13_lv_pmos w=4u l=0.3u ng=2 ; same as xm3
xm5 outp outn vss vss sg13_lv_nmos w=1u l=0.5u ng=1 ; long L for matching, an eighth of its offset reaches the input
xm6 outn outp vss vss sg13_lv_nmos w=1u l=0.5u ng=1 ; same as xm5

* reset switches
xm7 dp clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; minimum, the reset has half a cycle
xm8 dn clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; minimum, the reset has half a cycle
xm9 outp clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; minimum, the reset has half a cycle
xm10 outn clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; minimum, the reset has half a cycle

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
