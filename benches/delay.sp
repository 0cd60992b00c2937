Delay line taps, bitstream output and calibration select

* The comparator decides a fixed bit pattern from +-20 mV inputs, so q
* moves with its real timing after each rising edge. cal_mode rises before
* edge 20, after which R1 takes cal_bit and dout still follows q.
.param period=31.25n tfirst=20n

* supplies and references
vdd vdd 0 {vdd}
vrefp vrefp 0 0.75
vrefn vrefn 0 0.05

* clock through two buffers
vclk clksrc 0 pulse(0 {vdd} {tfirst-50p} 100p 100p {period/2-100p} {period})
rclk clksrc clkin 50
xbufc1 clkbuf clkin vdd 0 sg13g2_buf_1
xbufc2 clk clkbuf vdd 0 sg13g2_buf_1

* control inputs through buffers
vrst rstsrc 0 pwl(0 0 4.375n 0 4.475n {vdd})
vcal calsrc 0 pwl(0.000n 0 660.625n 0 660.725n {vdd} 691.875n {vdd} 691.975n 0 723.125n 0 723.225n {vdd} 754.375n {vdd} 754.475n 0 785.625n 0 785.725n {vdd} 848.125n {vdd} 848.225n 0 910.625n 0 910.725n {vdd} 1066.875n {vdd} 1066.975n 0)
vmode modesrc 0 pwl(0 0 629.375n 0 629.475n {vdd})
xbufr rst_n rstsrc vdd 0 sg13g2_buf_1
xbufb cal_bit calsrc vdd 0 sg13g2_buf_1
xbufm cal_mode modesrc vdd 0 sg13g2_buf_1

* comparator fed through the summing resistance
vinp srcp 0 pwl(0.000n 0.410 35.625n 0.410 35.825n 0.390 66.875n 0.390 67.075n 0.410 98.125n 0.410 98.325n 0.390 191.875n 0.390 192.075n 0.410 223.125n 0.410 223.325n 0.390 348.125n 0.390 348.325n 0.410 410.625n 0.410 410.825n 0.390 504.375n 0.390 504.575n 0.410 535.625n 0.410 535.825n 0.390 660.625n 0.390 660.825n 0.410 691.875n 0.410 692.075n 0.390 816.875n 0.390 817.075n 0.410 879.375n 0.410 879.575n 0.390 941.875n 0.390 942.075n 0.410 973.125n 0.410 973.325n 0.390 1066.875n 0.390 1067.075n 0.410 1098.125n 0.410 1098.325n 0.390)
vinn srcn 0 pwl(0.000n 0.390 35.625n 0.390 35.825n 0.410 66.875n 0.410 67.075n 0.390 98.125n 0.390 98.325n 0.410 191.875n 0.410 192.075n 0.390 223.125n 0.390 223.325n 0.410 348.125n 0.410 348.325n 0.390 410.625n 0.390 410.825n 0.410 504.375n 0.410 504.575n 0.390 535.625n 0.390 535.825n 0.410 660.625n 0.410 660.825n 0.390 691.875n 0.390 692.075n 0.410 816.875n 0.410 817.075n 0.390 879.375n 0.390 879.575n 0.410 941.875n 0.410 942.075n 0.390 973.125n 0.390 973.325n 0.410 1066.875n 0.410 1067.075n 0.390 1098.125n 0.390 1098.325n 0.410)
rsump srcp inp 19k
rsumn srcn inn 19k
csump inp 0 100f
csumn inn 0 100f
xcomp clk inp inn q qb vdd 0 bunif_comp

* device under test
xdut clk rst_n q qb cal_mode cal_bit dout t0 t1 t2 t3 t0b t1b t2b t3b c0 c1 c2 c3 c0b c1b c2b c3b vdd 0 bunif_delay

* next stages
xload doutq doutqb clk dout vdd vdd 0 sg13g2_dfrbp_1
xfdac t0 t1 t2 t3 t0b t1b t2b t3b xp xn vrefp vrefn vdd 0 bunif_fdac
vxp xp 0 0.4
vxn xn 0 0.4
xfcdac c0 c1 c2 c3 c0b c1b c2b c3b outp outn sp sn vrefp vrefn vdd 0 bunif_fcdac
voutp outp 0 0.4
voutn outn 0 0.4

.options method=gear reltol=1e-4

.control
save v(dout) v(t0) v(t1) v(t2) v(t3) v(t0b) v(t1b) v(t2b) v(t3b) v(c0) v(c1) v(c2) v(c3) v(c0b) v(c1b) v(c2b) v(c3b)
tran 100p 1160.62n

linearize

* expected levels: bits decided at edge n, and what R1 takes at edge m
compose bits values 1 0 1 0 0 0 1 0 0 0 0 1 1 0 0 0 1 0 0 0 0 1 0 0 0 0 1 1 0 0 1 0 0 0 1 0
compose taken values 0 1 0 1 0 0 0 1 0 0 0 0 1 1 0 0 0 1 0 0 0 1 0 1 0 1 1 0 0 1 1 1 1 1 0 0 0
let half = 0.6

* sample each output mid-cycle or at the rising edge where it must be steady
let errors = 0
let checks = 0
let slips = 0
let m = 1
while m < 29
  let ts = 2e-08 + (m + 0.5) * 3.125e-08
  let at = floor(ts / 100p + 0.5)
  let level = v(dout)[$&at]
  let previous = m - 1
  let expect = bits[$&previous]
  let got = level gt half
  if got ne expect
    let errors = errors + 1
  end
  let checks = checks + 1
  let expect = taken[$&m]
  let ts = 2e-08 + (m + 0.5) * 3.125e-08
  let tc = 2e-08 + (m + 1) * 3.125e-08
  let at = floor(ts / 100p + 0.5)
  let atcopy = floor(tc / 100p + 0.5)
  let level = v(t0)[$&at]
  let levelb = v(t0b)[$&at]
  let copy = v(c0)[$&atcopy]
  let copyb = v(c0b)[$&atcopy]
  let wrong = ((level gt half) ne expect) + ((levelb gt half) eq expect) + ((copy gt half) ne expect) + ((copyb gt half) eq expect)
  let errors = errors + wrong
  let checks = checks + 4
  let next = m + 1
  let slipped = taken[$&next]
  let slips = slips + ((level gt half) ne slipped)
  let ts = 2e-08 + (m + 2.5) * 3.125e-08
  let tc = 2e-08 + (m + 3) * 3.125e-08
  let at = floor(ts / 100p + 0.5)
  let atcopy = floor(tc / 100p + 0.5)
  let level = v(t1)[$&at]
  let levelb = v(t1b)[$&at]
  let copy = v(c1)[$&atcopy]
  let copyb = v(c1b)[$&atcopy]
  let wrong = ((level gt half) ne expect) + ((levelb gt half) eq expect) + ((copy gt half) ne expect) + ((copyb gt half) eq expect)
  let errors = errors + wrong
  let checks = checks + 4
  let ts = 2e-08 + (m + 4.5) * 3.125e-08
  let tc = 2e-08 + (m + 5) * 3.125e-08
  let at = floor(ts / 100p + 0.5)
  let atcopy = floor(tc / 100p + 0.5)
  let level = v(t2)[$&at]
  let levelb = v(t2b)[$&at]
  let copy = v(c2)[$&atcopy]
  let copyb = v(c2b)[$&atcopy]
  let wrong = ((level gt half) ne expect) + ((levelb gt half) eq expect) + ((copy gt half) ne expect) + ((copyb gt half) eq expect)
  let errors = errors + wrong
  let checks = checks + 4
  let ts = 2e-08 + (m + 6.5) * 3.125e-08
  let tc = 2e-08 + (m + 7) * 3.125e-08
  let at = floor(ts / 100p + 0.5)
  let atcopy = floor(tc / 100p + 0.5)
  let level = v(t3)[$&at]
  let levelb = v(t3b)[$&at]
  let copy = v(c3)[$&atcopy]
  let copyb = v(c3b)[$&atcopy]
  let wrong = ((level gt half) ne expect) + ((levelb gt half) eq expect) + ((copy gt half) ne expect) + ((copyb gt half) eq expect)
  let errors = errors + wrong
  let checks = checks + 4
  let m = m + 1
end
echo "tap_checks = $&checks"
echo "tap_errors = $&errors"

* the same t0 samples against the next bit must disagree often
echo "slip_errors = $&slips"
.endc
.end
