* Bunif4 loop delay line
.subckt bunif_delay7 clk rst_n q qb cal_mode cal_bit dout a0 a1 a2 a3 a4 a5 a6 a0b a1b a2b a3b a4b a5b a6b b0 b1 b2 b3 b4 b5 b6 b0b b1b b2b b3b b4b b5b b6b c0 c1 c2 c3 c4 c5 c6 c0b c1b c2b c3b c4b c5b c6b vdd vss

* Leave qb open. The comparator's inverters and SR latch sit between the
* StrongARM nodes and q, so the one-sided load on q does not move the decision.

* clock buffers
xbufclk clkr clk vdd vss sg13g2_buf_8 ; drives 15 flops and the inverter, as buf_4 did 8 in Bunif
xinvclk clkf clkr vdd vss sg13g2_inv_4 ; drives the 14 falling-edge flops

* bitstream output
xdout dout doutb clkr q rst_n vdd vss sg13g2_dfrbp_1 ; size 1 is ample at 32 MHz

* calibration select
xsel sel q cal_bit cal_mode vdd vss sg13g2_mux2_1 ; one flop input to drive

* rising-edge chain
* Stage j holds bit n from edge n+j to n+j+1. The odd stages drive the F2 taps
* straight from Q and Q_N, as Bunif's F taps, and the even stages feed the
* falling-edge copies for F1.
xrise1 b0 b0b clkr sel rst_n vdd vss sg13g2_dfrbp_1
xrise2 r2 r2b clkr b0 rst_n vdd vss sg13g2_dfrbp_1
xrise3 b1 b1b clkr r2 rst_n vdd vss sg13g2_dfrbp_1
xrise4 r4 r4b clkr b1 rst_n vdd vss sg13g2_dfrbp_1
xrise5 b2 b2b clkr r4 rst_n vdd vss sg13g2_dfrbp_1
xrise6 r6 r6b clkr b2 rst_n vdd vss sg13g2_dfrbp_1
xrise7 b3 b3b clkr r6 rst_n vdd vss sg13g2_dfrbp_1
xrise8 r8 r8b clkr b3 rst_n vdd vss sg13g2_dfrbp_1
xrise9 b4 b4b clkr r8 rst_n vdd vss sg13g2_dfrbp_1
xrise10 r10 r10b clkr b4 rst_n vdd vss sg13g2_dfrbp_1
xrise11 b5 b5b clkr r10 rst_n vdd vss sg13g2_dfrbp_1
xrise12 r12 r12b clkr b5 rst_n vdd vss sg13g2_dfrbp_1
xrise13 b6 b6b clkr r12 rst_n vdd vss sg13g2_dfrbp_1
xrise14 r14 r14b clkr b6 rst_n vdd vss sg13g2_dfrbp_1

* falling-edge copies of the even stages, driving the F1 taps
* Stage 2k+2 is valid from n+2+2k, so tap a_k carries bit n from n+2.5+2k to
* n+3.5+2k, one and a half cycles after the F2 tap of the same k.
xfalla0 a0 a0b clkf r2 rst_n vdd vss sg13g2_dfrbp_1
xfalla1 a1 a1b clkf r4 rst_n vdd vss sg13g2_dfrbp_1
xfalla2 a2 a2b clkf r6 rst_n vdd vss sg13g2_dfrbp_1
xfalla3 a3 a3b clkf r8 rst_n vdd vss sg13g2_dfrbp_1
xfalla4 a4 a4b clkf r10 rst_n vdd vss sg13g2_dfrbp_1
xfalla5 a5 a5b clkf r12 rst_n vdd vss sg13g2_dfrbp_1
xfalla6 a6 a6b clkf r14 rst_n vdd vss sg13g2_dfrbp_1

* falling-edge copies of the F2 taps, driving the Fc taps
* Each changes at n+1.5+2k, so it is steady at the decision n+2+2k.
xfallc0 c0 c0b clkf b0 rst_n vdd vss sg13g2_dfrbp_1
xfallc1 c1 c1b clkf b1 rst_n vdd vss sg13g2_dfrbp_1
xfallc2 c2 c2b clkf b2 rst_n vdd vss sg13g2_dfrbp_1
xfallc3 c3 c3b clkf b3 rst_n vdd vss sg13g2_dfrbp_1
xfallc4 c4 c4b clkf b4 rst_n vdd vss sg13g2_dfrbp_1
xfallc5 c5 c5b clkf b5 rst_n vdd vss sg13g2_dfrbp_1
xfallc6 c6 c6b clkf b6 rst_n vdd vss sg13g2_dfrbp_1

* wire loads
xcw1 clkr vss cparasitic c=20f
xcw2 clkf vss cparasitic c=20f
xcw3 sel vss cparasitic c=2f
xcw4 a0 vss cparasitic c=5f
xcw5 a0b vss cparasitic c=5f
xcw6 a1 vss cparasitic c=5f
xcw7 a1b vss cparasitic c=5f
xcw8 a2 vss cparasitic c=5f
xcw9 a2b vss cparasitic c=5f
xcw10 a3 vss cparasitic c=5f
xcw11 a3b vss cparasitic c=5f
xcw12 a4 vss cparasitic c=5f
xcw13 a4b vss cparasitic c=5f
xcw14 a5 vss cparasitic c=5f
xcw15 a5b vss cparasitic c=5f
xcw16 a6 vss cparasitic c=5f
xcw17 a6b vss cparasitic c=5f
xcw18 b0 vss cparasitic c=5f
xcw19 b0b vss cparasitic c=5f
xcw20 b1 vss cparasitic c=5f
xcw21 b1b vss cparasitic c=5f
xcw22 b2 vss cparasitic c=5f
xcw23 b2b vss cparasitic c=5f
xcw24 b3 vss cparasitic c=5f
xcw25 b3b vss cparasitic c=5f
xcw26 b4 vss cparasitic c=5f
xcw27 b4b vss cparasitic c=5f
xcw28 b5 vss cparasitic c=5f
xcw29 b5b vss cparasitic c=5f
xcw30 b6 vss cparasitic c=5f
xcw31 b6b vss cparasitic c=5f
xcw32 c0 vss cparasitic c=5f
xcw33 c0b vss cparasitic c=5f
xcw34 c1 vss cparasitic c=5f
xcw35 c1b vss cparasitic c=5f
xcw36 c2 vss cparasitic c=5f
xcw37 c2b vss cparasitic c=5f
xcw38 c3 vss cparasitic c=5f
xcw39 c3b vss cparasitic c=5f
xcw40 c4 vss cparasitic c=5f
xcw41 c4b vss cparasitic c=5f
xcw42 c5 vss cparasitic c=5f
xcw43 c5b vss cparasitic c=5f
xcw44 c6 vss cparasitic c=5f
xcw45 c6b vss cparasitic c=5f
.ends bunif_delay7
