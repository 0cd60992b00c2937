Bunif op-amp loop gain in the resonator core
.include spice/bunif_res.spice
.include spice/bunif_opamp.spice
.include spice/bunif_trim.spice
.options method=gear reltol=1e-4

* supplies and references
vsup vdd 0 {vdd}
vcmref vcmsrc 0 0.40
rcm vcmsrc vcm 50
vsum sum 0 0.40
vin insrc 0 0.40
rin_src insrc in 50
vref dacref 0 0.40
ibias vdd ibias 10u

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
rosc 0 osc 50

* core with the loop opened between its op-amp inputs and virtual grounds
xdut xp xn ap an outp outn vcm ibias d0 d1 d2 d3 d4 osc vdd 0 bunif_res
vtp ap xp dc 0 ac 0
vtn an xn dc 0 ac 0
itp 0 ap dc 0 ac 0
itn an 0 dc 0 ac 0

* CM loop probe at the CMFB control node
* The sense node is grounded for AC by ccmkill in the second pass, which opens the CM loop for Blackman's formula.
* The op-amp inputs are held for AC in both passes (cinhold), so the measure excludes the small CM path through
* the input pair tail. It would otherwise turn the sign of the port impedance and void the phase reading.
icm 0 xdut.xamp.ncmfb dc 0 ac 0
ccmkill xdut.xamp.cmsense 0 1e-18
cinholdp ap 0 1e-18
cinholdn an 0 1e-18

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

* schematic op-amp for the headroom figures
* Extraction renumbers the core's devices, so the margins are read on this copy. Its DC network is the
* core's Rn and the k0 loads, which set the same operating point.
vsuph vddh 0 {vdd}
ibiash vddh ibiash 10u
xhead hp hn houtp houtn vcm ibiash vddh 0 bunif_opamp
xhrn1a houtn hrnp 0 rppd w=1u l=19u b=0
xhrn1b hrnp hp 0 rppd w=1u l=19u b=0
xhrn2a houtp hrnn 0 rppd w=1u l=19u b=0
xhrn2b hrnn hn 0 rppd w=1u l=19u b=0
xhk0p houtp sum 0 rppd w=0.5u l=53.8u b=0
xhk0n houtn sum 0 rppd w=0.5u l=53.8u b=0

.control
save ap an outp outn vdd xdut.xamp.ncmfb vtp#branch vtn#branch vsup#branch

* operating point
op
let power = v(vdd)*(-i(vsup))*1e3
let vout_cm = (v(outp)+v(outn))/2
echo "power_mw = $&power"
echo "out_cm_v = $&vout_cm"

* smallest VDS - VDSAT over the saturated op-amp devices
let margin_mv = 1e3
foreach device xmb1 xmb3 xm3 xm4 xm3c xm4c xm5 xm6
  let m = (@n.xhead.{$device}.nsg13_lv_nmos[vds] - @n.xhead.{$device}.nsg13_lv_nmos[vdss])*1e3
  echo "margin of $device: $&m mV"
  if m < margin_mv
    let margin_mv = m
  end
end
foreach device xmr xmtail xm1 xm2 xm7 xm8 xmctail xmc1 xmc2
  let m = (abs(@n.xhead.{$device}.nsg13_lv_pmos[vds]) - abs(@n.xhead.{$device}.nsg13_lv_pmos[vdss]))*1e3
  echo "margin of $device: $&m mV"
  if m < margin_mv
    let margin_mv = m
  end
end
echo "tail_margin_mv = $&margin_mv"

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
  let vx1 = v(ap) - v(an)
  let ix1 = (i(vtn) - i(vtp))/2
  let aol = (v(outp) - v(outn))/vx1

  * differential current injection
  alter @vtp[acmag] = 0
  alter @vtn[acmag] = 0
  alter @itp[acmag] = 1
  alter @itn[acmag] = 1
  ac dec 40 1k 2g
  let vx2 = v(ap) - v(an)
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

  * keep the mid-scale loop gain for the datasheet
  if $code = 16
    wrdata loop_gain_16.txt loopmag loopph
  end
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

* CM loop by Blackman's formula at the control node, code 31
alter @itp[acmag] = 0
alter @itn[acmag] = 0
alter @icm[acmag] = 1
alter cinholdp = 1
alter cinholdn = 1
ac dec 40 1k 2g
set closed = $curplot
let zcl = v(xdut.xamp.ncmfb)
alter ccmkill = 1
ac dec 40 1k 2g
let zol = v(xdut.xamp.ncmfb)
let cmloop = zol/{$closed}.zcl - 1
let cmmag = mag(cmloop)
let cmph = 180/pi*cph(cmloop)
meas ac cmugf when cmmag=1 fall=last
meas ac cmphx find cmph at=cmugf
let cmpm = 180 + cmphx
while cmpm > 180
  let cmpm = cmpm - 360
end
while cmpm < -180
  let cmpm = cmpm + 360
end
let cmugf_mhz = cmugf/1e6
echo "cmfb_ugf_mhz = $&cmugf_mhz"
echo "cmfb_pm_deg = $&cmpm"
let cmdc = real(cmloop[0])
echo "cmfb_dc_loop = $&cmdc"
.endc
.end
