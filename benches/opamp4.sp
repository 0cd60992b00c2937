Bunif4 resonator 2 op-amp loop gain in its own network
.include spice/bunif4_mod.spice

* Give the trim banks' floating plates a DC path. Without it the operating
* point at code 0 failed gmin and source stepping at ss_cold.
.options rshunt=1e12

* supplies, references and bias
vsup vdd 0 {vdd}
vcmref vcmsrc 0 0.40
rcm vcmsrc vcm 50
vin insrc 0 0.40
rinsrc insrc inp 50
rinnsrc insrc inn 50
vvrefp vrefp_source 0 0.75
rvrefp vrefp_source vrefp 50
vvrefn vrefn_source 0 0.05
rvrefn vrefn_source vrefn 50
ibias vdd ibias 10u

* modulator mode, oscillation cell off, comparator in reset
vcal calsrc 0 0
rcal calsrc cal_mode 50
vcalb calbsrc 0 {vdd}
rcalb calbsrc cal_mode_b 50
rosc 0 osc 50
vclk clksrc 0 0
rclk clksrc clk 50

* trim code from 50 ohm sources, code 16 for the operating point
vd0 d0s 0 0
vd1 d1s 0 0
vd2 d2s 0 0
vd3 d3s 0 0
vd4 d4s 0 {vdd}
rd0 d0s d0 50
rd1 d1s d1 50
rd2 d2s d2 50
rd3 d3s d3 50
rd4 d4s d4 50

* bias split, as the top level
xbias ibias ibias1 ibias2 vdd 0 bunif4_bias

* resonator 1, closed, with its oscillation cell tied off
xres1 v1p v1n v1p v1n x1p x1n vcm ibias1 d0 d1 d2 d3 d4 0 vdd 0 bunif_res

* resonator 2 with the loop opened between its op-amp inputs and virtual grounds
xres2 v2p v2n a2p a2n x2p x2n vcm ibias2 d0 d1 d2 d3 d4 osc vdd 0 bunif_res
vtp a2p v2p dc 0 ac 0
vtn a2n v2n dc 0 ac 0
itp 0 a2p dc 0 ac 0
itn a2n 0 dc 0 ac 0

* input and R12 strings as the top level, park and reset switches open
xinput inp inn vcm x1p x1n v1p v1n v2p v2n cal_mode cal_mode_b vdd 0 bunif4_input

* DAC taps held at the reset levels of the delay line
vtaplow taplow 0 0
vtaphigh taphigh 0 {vdd}

* F1, F2 and Fc DACs, as the top level places them
* F2's scale is the top level's. make fit4 rewrites it here too, and a test holds the two equal.
xfdac1 taplow taplow taplow taplow taplow taplow taplow taphigh taphigh taphigh taphigh taphigh taphigh taphigh v1p v1n vrefp vrefn vdd 0 bunif_fdac7 scale=1
xfdac2 taplow taplow taplow taplow taplow taplow taplow taphigh taphigh taphigh taphigh taphigh taphigh taphigh v2p v2n vrefp vrefn vdd 0 bunif_fdac7 scale=2.5231
xfcdac taplow taplow taplow taplow taplow taplow taplow taphigh taphigh taphigh taphigh taphigh taphigh taphigh x1p x1n x2p x2n sp sn vrefp vrefn vdd 0 bunif_fcdac7

* comparator
xcomp clk sp sn q qb vdd 0 bunif_comp

* wiring
* The resonator outputs carry 50 fF, as in Bunif's deck, above the top level's 10 fF.
xcw1 v1p 0 cparasitic c=20f
xcw2 v1n 0 cparasitic c=20f
xcw3 v2p 0 cparasitic c=20f
xcw4 v2n 0 cparasitic c=20f
xcw5 x1p 0 cparasitic c=50f
xcw6 x1n 0 cparasitic c=50f
xcw7 x2p 0 cparasitic c=50f
xcw8 x2n 0 cparasitic c=50f
xcw9 sp 0 cparasitic c=15f
xcw10 sn 0 cparasitic c=15f

.control
save vdd a2p a2n x2p x2n x1p x1n sp sn vtp#branch vtn#branch

* operating point
op
let out1_cm = (v(x1p)+v(x1n))/2
let out2_cm = (v(x2p)+v(x2n))/2
let sum_cm = (v(sp)+v(sn))/2
echo "out1_cm_v = $&out1_cm"
echo "out2_cm_v = $&out2_cm"
echo "sum_cm_v = $&sum_cm"

* loop gain at codes 0, 16 and 31, worst kept
let level = v(vdd)
set high = "$&level"
set gbw_worst = 1e12
set pm_worst = 360
set adc_worst = 1e3
foreach code 0 16 31
  alter vd0 dc = 0
  alter vd1 dc = 0
  alter vd2 dc = 0
  alter vd3 dc = 0
  alter vd4 dc = 0
  if $code = 16
    alter vd4 dc = $high
  end
  if $code = 31
    alter vd0 dc = $high
    alter vd1 dc = $high
    alter vd2 dc = $high
    alter vd3 dc = $high
    alter vd4 dc = $high
  end

  * differential voltage injection
  alter @itp[acmag] = 0
  alter @itn[acmag] = 0
  alter @vtp[acmag] = 0.5
  alter @vtn[acmag] = 0.5
  alter @vtn[acphase] = 180
  ac dec 40 1k 2g
  set first = $curplot
  let vx1 = v(a2p) - v(a2n)
  let ix1 = (i(vtn) - i(vtp))/2
  let aol = (v(x2p) - v(x2n))/vx1

  * differential current injection
  alter @vtp[acmag] = 0
  alter @vtn[acmag] = 0
  alter @itp[acmag] = 1
  alter @itn[acmag] = 1
  ac dec 40 1k 2g
  let vx2 = v(a2p) - v(a2n)
  * The loop gain follows from both passes, with the gate input of the op-amp passing nothing back.
  let loop = ({$first}.vx1 - {$first}.vx1*{$first}.vx1 - vx2*{$first}.ix1)/({$first}.vx1*{$first}.vx1 + vx2*{$first}.ix1)
  let loopmag = mag(loop)
  let loopph = 180/pi*cph(loop)
  let aoldb = db({$first}.aol)
  meas ac gbw when loopmag=1 fall=last
  meas ac phx find loopph at=gbw
  meas ac adc find aoldb at=1e3
  let pm = 180 + phx
  while pm > 180
    let pm = pm - 360
  end
  while pm < -180
    let pm = pm + 360
  end
  let gbw_mhz = gbw/1e6
  echo "code $code: gbw $&gbw_mhz MHz, phase margin $&pm deg, dc gain $&adc dB"
  if gbw_mhz < $gbw_worst
    set gbw_worst = "$&gbw_mhz"
  end
  if pm < $pm_worst
    set pm_worst = "$&pm"
  end
  if adc < $adc_worst
    set adc_worst = "$&adc"
  end
end
echo "gbw_mhz = $gbw_worst"
echo "pm_deg = $pm_worst"
echo "dc_gain_db = $adc_worst"
.endc
.end
