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
xrise1 r1 r1b clkr sel rst_n vdd vss sg13g2_dfrbp_1 ; Q drives a flop, a copy and a tap buffer
xrise2 r2 r2b clkr r1 rst_n vdd vss sg13g2_dfrbp_1 ; drives one flop
xrise3 r3 r3b clkr r2 rst_n vdd vss sg13g2_dfrbp_1 ; Q drives a flop, a copy and a tap buffer
xrise4 r4 r4b clkr r3 rst_n vdd vss sg13g2_dfrbp_1 ; drives one flop
xrise5 r5 r5b clkr r4 rst_n vdd vss sg13g2_dfrbp_1 ; Q drives a flop, a copy and a tap buffer
xrise6 r6 r6b clkr r5 rst_n vdd vss sg13g2_dfrbp_1 ; drives one flop
xrise7 r7 r7b clkr r6 rst_n vdd vss sg13g2_dfrbp_1 ; Q drives a copy and a tap buffer

* falling-edge copies
xfall0 f0 f0b clkf r1 rst_n vdd vss sg13g2_dfrbp_1 ; Q and Q_N each drive a tap buffer
xfall1 f1 f1b clkf r3 rst_n vdd vss sg13g2_dfrbp_1 ; Q and Q_N each drive a tap buffer
xfall2 f2 f2b clkf r5 rst_n vdd vss sg13g2_dfrbp_1 ; Q and Q_N each drive a tap buffer
xfall3 f3 f3b clkf r7 rst_n vdd vss sg13g2_dfrbp_1 ; Q and Q_N each drive a tap buffer

* F DAC tap drivers
xbuft0 t0 r1 vdd vss sg13g2_buf_2 ; one reference inverter and the wire
xbuft0b t0b r1b vdd vss sg13g2_buf_2 ; same as its true output, so both edges match
xbuft1 t1 r3 vdd vss sg13g2_buf_2 ; one reference inverter and the wire
xbuft1b t1b r3b vdd vss sg13g2_buf_2 ; same as its true output
xbuft2 t2 r5 vdd vss sg13g2_buf_2 ; one reference inverter and the wire
xbuft2b t2b r5b vdd vss sg13g2_buf_2 ; same as its true output
xbuft3 t3 r7 vdd vss sg13g2_buf_2 ; one reference inverter and the wire
xbuft3b t3b r7b vdd vss sg13g2_buf_2 ; same as its true output

* Fc DAC tap drivers
xbufc0 c0 f0 vdd vss sg13g2_buf_2 ; one reference inverter and the wire
xbufc0b c0b f0b vdd vss sg13g2_buf_2 ; same as its true output
xbufc1 c1 f1 vdd vss sg13g2_buf_2 ; one reference inverter and the wire
xbufc1b c1b f1b vdd vss sg13g2_buf_2 ; same as its true output
xbufc2 c2 f2 vdd vss sg13g2_buf_2 ; one reference inverter and the wire
xbufc2b c2b f2b vdd vss sg13g2_buf_2 ; same as its true output
xbufc3 c3 f3 vdd vss sg13g2_buf_2 ; one reference inverter and the wire
xbufc3b c3b f3b vdd vss sg13g2_buf_2 ; same as its true output

* wire loads
xcw1 clkr vss cparasitic c=10f
xcw2 clkf vss cparasitic c=5f
xcw3 sel vss cparasitic c=2f
xcw4 r1 vss cparasitic c=3f
xcw5 r3 vss cparasitic c=3f
xcw6 r5 vss cparasitic c=3f
xcw7 r7 vss cparasitic c=3f
.ends
