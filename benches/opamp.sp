Bunif op-amp loop gain in the resonator network
.include spice/bunif_res.spice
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

* trim code 16
vd4 d4s 0 {vdd}
vlow lows 0 0
rd0 lows d0 50
rd1 lows d1 50
rd2 lows d2 50
rd3 lows d3 50
rd4 d4s d4 50

* op-amp with the loop opened at its inputs by zero-volt sources
xamp ap an outp outn vcm ibias vdd 0 bunif_opamp
vtp ap xp dc 0 ac 0
vtn an xn dc 0 ac 0
itp 0 ap dc 0 ac 0
itn an 0 dc 0 ac 0

* resonator network at code 16, as in bunif_res
xrn1a outn rnp 0 rppd w=1u l=19u b=0
xrn1b rnp xp 0 rppd w=1u l=19u b=0
xcn1 outn xp d0 d1 d2 d3 d4 vdd 0 bunif_trim
xrn2a outp rnn 0 rppd w=1u l=19u b=0
xrn2b rnn xn 0 rppd w=1u l=19u b=0
xcn2 outp xn d0 d1 d2 d3 d4 vdd 0 bunif_trim
xrp1 outp midp 0 rppd w=1u l=19u b=0
xcp1a midp xp d0 d1 d2 d3 d4 vdd 0 bunif_trim
xcp1b midp xp d0 d1 d2 d3 d4 vdd 0 bunif_trim
xrp2 outn midn 0 rppd w=1u l=19u b=0
xcp2a midn xn d0 d1 d2 d3 d4 vdd 0 bunif_trim
xcp2b midn xn d0 d1 d2 d3 d4 vdd 0 bunif_trim
xcq1 midp xp cap_cmim w=8.98u l=8.98u
xcq2 midn xn cap_cmim w=8.98u l=8.98u
xcw1 xp 0 cparasitic c=20f
xcw2 xn 0 cparasitic c=20f
xcw3 midp 0 cparasitic c=10f
xcw4 midn 0 cparasitic c=10f

* CM loop probe at the CMFB control node
* The sense node is grounded for AC by ccmkill in the second pass, which opens the CM loop for Blackman's formula.
* The op-amp inputs are held for AC in both passes (cinhold), so the measure excludes the small CM path through
* the input pair tail. It would otherwise turn the sign of the port impedance and void the phase reading.
icm 0 xamp.ncmfb dc 0 ac 0
ccmkill xamp.cmsense 0 1e-18
cinholdp ap 0 1e-18
cinholdn an 0 1e-18

* comparator summing network on each output
xk0p outp sum 0 rppd w=0.5u l=53.8u b=0
xk0n outn sum 0 rppd w=0.5u l=53.8u b=0
xcwp outp 0 cparasitic c=50f
xcwn outn 0 cparasitic c=50f

* input resistor and F DAC taps on each virtual ground
xrinp xp in 0 rppd w=0.5u l=132.6u b=0
xrinn xn in 0 rppd w=0.5u l=132.6u b=0
xt0p xp dacref 0 rppd w=0.5u l=480u b=0
xt1p xp dacref 0 rppd w=0.5u l=480u b=0
xt2p xp dacref 0 rppd w=0.5u l=480u b=0
xt3p xp dacref 0 rppd w=0.5u l=480u b=0
xt0n xn dacref 0 rppd w=0.5u l=480u b=0
xt1n xn dacref 0 rppd w=0.5u l=480u b=0
xt2n xn dacref 0 rppd w=0.5u l=480u b=0
xt3n xn dacref 0 rppd w=0.5u l=480u b=0

.control
save ap an outp outn vdd xamp.ncmfb vtp#branch vtn#branch vsup#branch
save @n.xamp.xmtail.nsg13_lv_pmos[vds] @n.xamp.xmtail.nsg13_lv_pmos[vdss] @n.xamp.xm1.nsg13_lv_pmos[vds] @n.xamp.xm1.nsg13_lv_pmos[vdss] @n.xamp.xm3.nsg13_lv_nmos[vds] @n.xamp.xm3.nsg13_lv_nmos[vdss] @n.xamp.xm5.nsg13_lv_nmos[vds] @n.xamp.xm5.nsg13_lv_nmos[vdss] @n.xamp.xm7.nsg13_lv_pmos[vds] @n.xamp.xm7.nsg13_lv_pmos[vdss] @n.xamp.xmctail.nsg13_lv_pmos[vds] @n.xamp.xmctail.nsg13_lv_pmos[vdss]

* operating point and the tightest headroom of tails, pair, loads and output stage
op
let power = v(vdd)*(-i(vsup))*1e3
let m_tail = @n.xamp.xmtail.nsg13_lv_pmos[vds] - @n.xamp.xmtail.nsg13_lv_pmos[vdss]
let m_pair = @n.xamp.xm1.nsg13_lv_pmos[vds] - @n.xamp.xm1.nsg13_lv_pmos[vdss]
let m_load = @n.xamp.xm3.nsg13_lv_nmos[vds] - @n.xamp.xm3.nsg13_lv_nmos[vdss]
let m_out = @n.xamp.xm5.nsg13_lv_nmos[vds] - @n.xamp.xm5.nsg13_lv_nmos[vdss]
let m_src = @n.xamp.xm7.nsg13_lv_pmos[vds] - @n.xamp.xm7.nsg13_lv_pmos[vdss]
let m_cm = @n.xamp.xmctail.nsg13_lv_pmos[vds] - @n.xamp.xmctail.nsg13_lv_pmos[vdss]
let margin = m_tail
if m_pair < margin
  let margin = m_pair
end
if m_load < margin
  let margin = m_load
end
if m_out < margin
  let margin = m_out
end
if m_src < margin
  let margin = m_src
end
if m_cm < margin
  let margin = m_cm
end
let input_tail_mv = m_tail*1e3
let margin_mv = margin*1e3
let vout_cm = (v(outp)+v(outn))/2
echo "power_mw = $&power"
echo "input_tail_margin_mv = $&input_tail_mv"
echo "tail_margin_mv = $&margin_mv"
echo "out_cm_v = $&vout_cm"

* pass 1: differential voltage injection
alter @vtp[acmag] = 0.5
alter @vtn[acmag] = 0.5
alter @vtn[acphase] = 180
ac dec 40 1k 2g
let vx1 = v(ap) - v(an)
let ix1 = (i(vtn) - i(vtp))/2
let aol = (v(outp) - v(outn))/vx1

* pass 2: differential current injection
alter @vtp[acmag] = 0
alter @vtn[acmag] = 0
alter @itp[acmag] = 1
alter @itn[acmag] = 1
ac dec 40 1k 2g
let vx2 = v(ap) - v(an)
* The loop gain follows from both passes, with the gate input of the op-amp passing nothing back.
let loop = (ac1.vx1 - ac1.vx1*ac1.vx1 - vx2*ac1.ix1)/(ac1.vx1*ac1.vx1 + vx2*ac1.ix1)
let loopmag = mag(loop)
let loopph = 180/pi*cph(loop)
let aoldb = db(ac1.aol)
meas ac gbw when loopmag=1 fall=last
meas ac phx find loopph at=gbw
meas ac adc find aoldb at=1e3
let gbw_mhz = gbw/1e6
let pm = 180 + phx
while pm > 180
  let pm = pm - 360
end
while pm < -180
  let pm = pm + 360
end
echo "gbw_mhz = $&gbw_mhz"
echo "pm_deg = $&pm"
echo "dc_gain_db = $&adc"

* passes 3 and 4: CM loop by Blackman's formula at the control node
alter @itp[acmag] = 0
alter @itn[acmag] = 0
alter @icm[acmag] = 1
alter cinholdp = 1
alter cinholdn = 1
ac dec 40 1k 2g
let zcl = v(xamp.ncmfb)
alter ccmkill = 1
ac dec 40 1k 2g
let zol = v(xamp.ncmfb)
let cmloop = zol/ac3.zcl - 1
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
