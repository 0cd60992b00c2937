Bunif4 resonator 2 op-amp loop gain in its own network

* network values, per side, as equivalent rppd strings
* Each string is one device of its whole length, as in Bunif's deck, so half
* of its substrate capacitance sits on each end. An F tap of n unit
* conductances is one string of length f1l/n or f2l/n.
.param unitw=0.5u
.param rinl=139.2u r12l=556.8u
.param f1l=4320u f2l=2160u
.param rk0l=240u rk1l=53.8u
.param fc0l=22.7u fc1l=22.6u fc2l=26.6u fc3l=39u fc4l=74u fc5l=264u
.param vgwire=20f outwire=50f sumwire=15f

* supplies and references
vsup vdd 0 {vdd}
vcmref vcmsrc 0 0.40
rcm vcmsrc vcm 50
vin insrc 0 0.40
rin_src insrc in 50
vref refsrc 0 0.40
rref_src refsrc dacref 50
ibias1 vdd ibias1 10u
ibias2 vdd ibias2 10u

* modulator mode, oscillation cell off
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

* resonator 1, closed, with its oscillation cell tied off
xres1 v1p v1n v1p v1n x1p x1n vcm ibias1 d0 d1 d2 d3 d4 0 vdd 0 bunif_res

* resonator 2 with the loop opened between its op-amp inputs and virtual grounds
xres2 v2p v2n a2p a2n x2p x2n vcm ibias2 d0 d1 d2 d3 d4 osc vdd 0 bunif_res
vtp a2p v2p dc 0 ac 0
vtn a2n v2n dc 0 ac 0
itp 0 a2p dc 0 ac 0
itn a2n 0 dc 0 ac 0

* resonator 1 network: Rin, F1 taps, reset switches open
xrinp v1n in 0 rppd w={unitw} l={rinl} b=0
xrinn v1p in 0 rppd w={unitw} l={rinl} b=0
xf1t0p v1p dacref 0 rppd w={unitw} l={f1l/2} b=0
xf1t1p v1p dacref 0 rppd w={unitw} l={f1l/5} b=0
xf1t2p v1p dacref 0 rppd w={unitw} l={f1l/7} b=0
xf1t3p v1p dacref 0 rppd w={unitw} l={f1l/8} b=0
xf1t4p v1p dacref 0 rppd w={unitw} l={f1l/7} b=0
xf1t5p v1p dacref 0 rppd w={unitw} l={f1l/5} b=0
xf1t6p v1p dacref 0 rppd w={unitw} l={f1l/2} b=0
xf1t0n v1n dacref 0 rppd w={unitw} l={f1l/2} b=0
xf1t1n v1n dacref 0 rppd w={unitw} l={f1l/5} b=0
xf1t2n v1n dacref 0 rppd w={unitw} l={f1l/7} b=0
xf1t3n v1n dacref 0 rppd w={unitw} l={f1l/8} b=0
xf1t4n v1n dacref 0 rppd w={unitw} l={f1l/7} b=0
xf1t5n v1n dacref 0 rppd w={unitw} l={f1l/5} b=0
xf1t6n v1n dacref 0 rppd w={unitw} l={f1l/2} b=0
xrstp x1n cal_mode v1p 0 sg13_lv_nmos w=2u l=0.13u ng=1
xrstn x1p cal_mode v1n 0 sg13_lv_nmos w=2u l=0.13u ng=1
xcw1p v1p 0 cparasitic c={vgwire}
xcw1n v1n 0 cparasitic c={vgwire}

* R12 through its pass gates, park switches open
xr12np x1p cal_mode_b r12p0 0 sg13_lv_nmos w=10u l=0.13u ng=4
xr12pp x1p cal_mode r12p0 vdd sg13_lv_pmos w=10u l=0.13u ng=4
xr12cnp vcm cal_mode r12p0 0 sg13_lv_nmos w=10u l=0.13u ng=4
xr12cpp vcm cal_mode_b r12p0 vdd sg13_lv_pmos w=10u l=0.13u ng=4
xr12nn x1n cal_mode_b r12n0 0 sg13_lv_nmos w=10u l=0.13u ng=4
xr12pn x1n cal_mode r12n0 vdd sg13_lv_pmos w=10u l=0.13u ng=4
xr12cnn vcm cal_mode r12n0 0 sg13_lv_nmos w=10u l=0.13u ng=4
xr12cpn vcm cal_mode_b r12n0 vdd sg13_lv_pmos w=10u l=0.13u ng=4
xr12p r12p0 v2n 0 rppd w={unitw} l={r12l} b=0
xr12n r12n0 v2p 0 rppd w={unitw} l={r12l} b=0

* F2 taps and wiring on resonator 2's virtual grounds
xf2t0p v2p dacref 0 rppd w={unitw} l={f2l/2} b=0
xf2t1p v2p dacref 0 rppd w={unitw} l={f2l/5} b=0
xf2t2p v2p dacref 0 rppd w={unitw} l={f2l/7} b=0
xf2t3p v2p dacref 0 rppd w={unitw} l={f2l/8} b=0
xf2t4p v2p dacref 0 rppd w={unitw} l={f2l/7} b=0
xf2t5p v2p dacref 0 rppd w={unitw} l={f2l/5} b=0
xf2t6p v2p dacref 0 rppd w={unitw} l={f2l/2} b=0
xf2t0n v2n dacref 0 rppd w={unitw} l={f2l/2} b=0
xf2t1n v2n dacref 0 rppd w={unitw} l={f2l/5} b=0
xf2t2n v2n dacref 0 rppd w={unitw} l={f2l/7} b=0
xf2t3n v2n dacref 0 rppd w={unitw} l={f2l/8} b=0
xf2t4n v2n dacref 0 rppd w={unitw} l={f2l/7} b=0
xf2t5n v2n dacref 0 rppd w={unitw} l={f2l/5} b=0
xf2t6n v2n dacref 0 rppd w={unitw} l={f2l/2} b=0
xcw2p v2p 0 cparasitic c={vgwire}
xcw2n v2n 0 cparasitic c={vgwire}

* summing strings from both resonators and wiring on their outputs
xrk0p x1p sp 0 rppd w={unitw} l={rk0l} b=0
xrk0n x1n sn 0 rppd w={unitw} l={rk0l} b=0
xrk1p x2p sp 0 rppd w={unitw} l={rk1l} b=0
xrk1n x2n sn 0 rppd w={unitw} l={rk1l} b=0
xcwx1p x1p 0 cparasitic c={outwire}
xcwx1n x1n 0 cparasitic c={outwire}
xcwx2p x2p 0 cparasitic c={outwire}
xcwx2n x2n 0 cparasitic c={outwire}

* Fc taps, kickback caps and the comparator on the summing node
xfc0p sp dacref 0 rppd w={unitw} l={fc0l} b=0
xfc1p sp dacref 0 rppd w={unitw} l={fc1l} b=0
xfc2p sp dacref 0 rppd w={unitw} l={fc2l} b=0
xfc3p sp dacref 0 rppd w={unitw} l={fc3l} b=0
xfc4p sp dacref 0 rppd w={unitw} l={fc4l} b=0
xfc5p sp dacref 0 rppd w={unitw} l={fc5l} b=0
xfc0n sn dacref 0 rppd w={unitw} l={fc0l} b=0
xfc1n sn dacref 0 rppd w={unitw} l={fc1l} b=0
xfc2n sn dacref 0 rppd w={unitw} l={fc2l} b=0
xfc3n sn dacref 0 rppd w={unitw} l={fc3l} b=0
xfc4n sn dacref 0 rppd w={unitw} l={fc4l} b=0
xfc5n sn dacref 0 rppd w={unitw} l={fc5l} b=0
xckp sp 0 cap_cmim w=4.1u l=4.1u
xckn sn 0 cap_cmim w=4.1u l=4.1u
xcwsp sp 0 cparasitic c={sumwire}
xcwsn sn 0 cparasitic c={sumwire}
xcomp clk sp sn q qb vdd 0 bunif_comp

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
