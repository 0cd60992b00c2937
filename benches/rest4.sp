Bunif4 resonator 1 at rest in calibration mode
.include spice/bunif4_mod.spice
.options method=gear reltol=1e-4 gminsteps=0

* supplies and references through their source impedance
vvdd vdd 0 {vdd}
vvcm vcm_source 0 0.40
rvcm vcm_source vcm 50
vvrefp vrefp_source 0 0.75
rvrefp vrefp_source vrefp 50
vvrefn vrefn_source 0 0.05
rvrefn vrefn_source vrefn 50
iibias vdd ibias 10u

* quiet input from 50 ohm
vinp inp_source 0 0.40
vinn inn_source 0 0.40
rinp inp_source inp 50
rinn inn_source inn 50

* stopped clock, delay line held in reset
vclk clk_source 0 0
rclk clk_source clk 50
vrst rst_source 0 0
rrst rst_source rst_n 50

* code 16 and modes from 50 ohm
vd0 d0_source 0 0
vd1 d1_source 0 0
vd2 d2_source 0 0
vd3 d3_source 0 0
vd4 d4_source 0 {vdd}
rd0 d0_source d0 50
rd1 d1_source d1 50
rd2 d2_source d2 50
rd3 d3_source d3 50
rd4 d4_source d4 50
vosc osc_source 0 0
rosc osc_source osc 50
vcal cal_source 0 0
rcal cal_source cal_mode 50
vcalbit calbit_source 0 0
rcalbit calbit_source cal_bit 50

* probe current into resonator 1's virtual grounds
* It stands for the F1 taps, which move with the shared tap bits in calibration
* mode and would kick resonator 1 if it were free.
ikickp 0 xdut.v1p dc 0 ac 1u
ikickn xdut.v1n 0 dc 0 ac 1u

* device under test and the next stage on dout
xdut clk rst_n inp inn vrefp vrefn vcm ibias d0 d1 d2 d3 d4 osc cal_mode cal_bit dout vdd 0 bunif4_mod
xload dout_q dout_qn clk dout rst_n vdd 0 sg13g2_dfrbp_1

* Set the SR latch to one decision, because with the comparator in reset both of
* its inputs are high and the symmetric solution is metastable.
.nodeset v(xdut.q)=0 v(xdut.qb)=1

.control
save xdut.x1p xdut.x1n vdd

* resonator 1 in modulator mode
op
let level = v(vdd)
set high = "$&level"
ac lin 241 4meg 16meg
let run_peak = vecmax(mag(v(xdut.x1p) - v(xdut.x1n)))
echo "run_peak_v = $&run_peak"
set run = "$&run_peak"

* resonator 1 in calibration mode
alter vcal dc = $high
op
ac lin 241 4meg 16meg
let hold_peak = vecmax(mag(v(xdut.x1p) - v(xdut.x1n)))
echo "hold_peak_v = $&hold_peak"
let hold_db = 20*log10(hold_peak/$run)
echo "hold_db = $&hold_db"
.endc
.end
