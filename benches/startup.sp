Bunif resonator start-up
.include spice/bunif_res.spice
.param vstart=0
.param tramp=1u
.options method=gear reltol=1e-4

* supply and references ramp together from vstart
vsup vdd 0 pwl(0 {vstart} {tramp} {vdd})
vcmref vcmsrc 0 pwl(0 {0.40*vstart/vdd} {tramp} 0.40)
rcm vcmsrc vcm 50
vsum sum 0 pwl(0 {0.40*vstart/vdd} {tramp} 0.40)
vin insrc 0 pwl(0 {0.40*vstart/vdd} {tramp} 0.40)
rin_src insrc in 50
vref dacref 0 pwl(0 {0.40*vstart/vdd} {tramp} 0.40)
ibias vdd ibias 10u

* trim code 16 from logic on the same supply, osc low
vhigh highs 0 pwl(0 {vstart} {tramp} {vdd})
vlow lows 0 0
rd0 lows d0 50
rd1 lows d1 50
rd2 lows d2 50
rd3 lows d3 50
rd4 highs d4 50
rosc lows osc 50

* resonator
xdut xp xn xp xn outp outn vcm ibias d0 d1 d2 d3 d4 osc vdd 0 bunif_res

* comparator summing network on each output
xk0p outp sum 0 rppd w=0.5u l=53.8u b=0
xk0n outn sum 0 rppd w=0.5u l=53.8u b=0
xcwp outp 0 cparasitic c=50f
xcwn outn 0 cparasitic c=50f

* input resistor and F DAC taps on each virtual ground
xrinp xp in 0 rppd w=0.5u l=139.2u b=0
xrinn xn in 0 rppd w=0.5u l=139.2u b=0
xt0p xp dacref 0 rppd w=0.5u l=480u b=0
xt1p xp dacref 0 rppd w=0.5u l=480u b=0
xt2p xp dacref 0 rppd w=0.5u l=480u b=0
xt3p xp dacref 0 rppd w=0.5u l=480u b=0
xt0n xn dacref 0 rppd w=0.5u l=480u b=0
xt1n xn dacref 0 rppd w=0.5u l=480u b=0
xt2n xn dacref 0 rppd w=0.5u l=480u b=0
xt3n xn dacref 0 rppd w=0.5u l=480u b=0

* outputs start at vstart, which is vdd in the latch test
.ic v(outp)={vstart} v(outn)={vstart}

.control
save outp outn vdd

* start 1: supply ramp from zero
tran 2n 10u 0 5n
* last instant with more than 10 mV of error, the full 10 us if it never settles
let cmerr = abs((v(outp)+v(outn))/2 - 0.40)
let ramp_us = vecmax(time * (cmerr gt 0.01)) * 1e6
echo "ramp_settle_us = $&ramp_us"
set ramp_keep = "$&ramp_us"

* start 2: supply up, both outputs held at vdd, then released
meas tran vddval find v(vdd) at=10u
alterparam vstart = $&vddval
reset
tran 2n 10u 0 5n
let cmerr = abs((v(outp)+v(outn))/2 - 0.40)
let latch_us = vecmax(time * (cmerr gt 0.01)) * 1e6
echo "latch_settle_us = $&latch_us"

let ramp_us = $ramp_keep
let settle = ramp_us
if latch_us > ramp_us
  let settle = latch_us
end
echo "settle_us = $&settle"
.endc
.end
