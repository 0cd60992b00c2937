* Loop delay line
.subckt bunif_delay clk rst_n q qb cal_mode cal_bit dout t0 t1 t2 t3 t0b t1b t2b t3b c0 c1 c2 c3 c0b c1b c2b c3b vdd vss

* Leave qb open. The comparator's inverters and SR latch sit between the
* StrongARM nodes and q, so the one-sided load on q does not move the decision.

* clock buffers
xbufclk clkr clk vdd vss sg13g2_buf_4 ; drives eight flops and the inverter
xinvclk clkf clkr vdd vss sg13g2_inv_2 ; drives the four falling-edge flops

* bitstream output
xdout dout doutb clkr q rst_n vdd vss sg13g2_dfrbp_1 ; size 1 is ample at 32 MHz

* calibration select
xsel sel q cal_bit cal_mode vdd vss sg13g2_mux2_1 ; one flop input to drive

* rising-edge chain
* The F and Fc taps come straight from the flops' Q and Q_N. At tt Q_N switches
* about 20 ps before Q, and the pulse on either side keeps its width within
* 0.1% of a cycle, so the reference inverters need no tap buffers.
xrise1 t0 t0b clkr sel rst_n vdd vss sg13g2_dfrbp_1
xrise2 r2 r2b clkr t0 rst_n vdd vss sg13g2_dfrbp_1
xrise3 t1 t1b clkr r2 rst_n vdd vss sg13g2_dfrbp_1
xrise4 r4 r4b clkr t1 rst_n vdd vss sg13g2_dfrbp_1
xrise5 t2 t2b clkr r4 rst_n vdd vss sg13g2_dfrbp_1
xrise6 r6 r6b clkr t2 rst_n vdd vss sg13g2_dfrbp_1
xrise7 t3 t3b clkr r6 rst_n vdd vss sg13g2_dfrbp_1

* falling-edge copies, driving the Fc taps the same way
xfall0 c0 c0b clkf t0 rst_n vdd vss sg13g2_dfrbp_1
xfall1 c1 c1b clkf t1 rst_n vdd vss sg13g2_dfrbp_1
xfall2 c2 c2b clkf t2 rst_n vdd vss sg13g2_dfrbp_1
xfall3 c3 c3b clkf t3 rst_n vdd vss sg13g2_dfrbp_1

* wire loads
xcw1 clkr vss cparasitic c=10f
xcw2 clkf vss cparasitic c=5f
xcw3 sel vss cparasitic c=2f
xcw4 t0 vss cparasitic c=5f
xcw5 t1 vss cparasitic c=5f
xcw6 t2 vss cparasitic c=5f
xcw7 t3 vss cparasitic c=5f
xcw8 t0b vss cparasitic c=5f
xcw9 t1b vss cparasitic c=5f
xcw10 t2b vss cparasitic c=5f
xcw11 t3b vss cparasitic c=5f
xcw12 c0 vss cparasitic c=5f
xcw13 c1 vss cparasitic c=5f
xcw14 c2 vss cparasitic c=5f
xcw15 c3 vss cparasitic c=5f
xcw16 c0b vss cparasitic c=5f
xcw17 c1b vss cparasitic c=5f
xcw18 c2b vss cparasitic c=5f
xcw19 c3b vss cparasitic c=5f
.ends
