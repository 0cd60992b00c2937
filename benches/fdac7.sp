F1 and F2 tap levels half a cycle after each edge

* Each tap's current is read as its step at the virtual grounds, from the
* settled level before its rise, against the step of a reference tap: the
* tap's whole 720 kohm over units, in the same rppd, driven from ideal
* sources that move between the design levels on the tap's own inputs. The
* rppd corner and the strings' own RC then cancel, and what is left is the
* driver's error. A tap's swing is the step between its two levels, twice
* 56 mV times scale.

* supplies and references
* The references are ideal, as in Bunif's DAC bench. Through 50 ohm, the
* dividers' constant current moves every level by about 0.5%, and each edge
* of one DAC kicks the other's current just when that one is read, because
* F1's and F2's edges are half a cycle apart. Both belong to the reference
* pins, not to the DAC.
vvdd vdd 0 {vdd}
vvrefp vrefp 0 0.75
vvrefn vrefn 0 0.05

* clock, reset and one 1 from the comparator
* The delay line carries the 1 through every tap, so each tap rises and falls
* once, a cycle apart from its neighbours, while the rest of its DAC sits low.
* F2's tap k is high from 2.5+2k cycles, F1's from 4+2k.
vclk clk_source 0 pulse(0 {vdd} 15.625n 100p 100p 15.525n 31.25n)
rclk clk_source clk 50
vrst rst_source 0 pwl(0 0 31.25n 0 31.35n {vdd})
rrst rst_source rst_n 50
vq q 0 pwl(0 0 48.875n 0 48.975n {vdd} 80.125n {vdd} 80.225n 0)
vqb qb 0 pwl(0 {vdd} 48.875n {vdd} 48.975n 0 80.125n 0 80.225n {vdd})
vcal cal_mode 0 0
vcalbit cal_bit 0 0
xdelay clk rst_n q qb cal_mode cal_bit dout a0 a1 a2 a3 a4 a5 a6 a0b a1b a2b a3b a4b a5b a6b b0 b1 b2 b3 b4 b5 b6 b0b b1b b2b b3b b4b b5b b6b c0 c1 c2 c3 c4 c5 c6 c0b c1b c2b c3b c4b c5b c6b vdd 0 bunif_delay7
xload dout_q dout_qn clk dout rst_n vdd 0 sg13g2_dfrbp_1

* F1 and F2 at the top level's scales
* The F2 scale must equal the top level's. make fit4 rewrites both lines and a
* test holds them equal.
.param f2scale = 2.5231
xfdac1 a0 a1 a2 a3 a4 a5 a6 a0b a1b a2b a3b a4b a5b a6b f1p f1n vrefp vrefn vdd 0 bunif_fdac7 scale=1
xfdac2 b0 b1 b2 b3 b4 b5 b6 b0b b1b b2b b3b b4b b5b b6b f2p f2n vrefp vrefn vdd 0 bunif_fdac7 scale=2.5231

* virtual grounds
* The resonator's op-amp holds its virtual grounds within a few mV, and what
* it leaves is the resonator's own error, not the DAC's. A 10 ohm source at
* vcm keeps the figure on the DAC's levels (the other strings' 50 uS shunt
* 0.05% of a step), while the top level's 20 fF wire load still takes the
* charge of every edge.
v1pg g1p 0 0.40
v1ng g1n 0 0.40
v2pg g2p 0 0.40
v2ng g2n 0 0.40
rg1p g1p f1p 10
rg1n g1n f1n 10
rg2p g2p f2p 10
rg2n g2n f2n 10
xcw1 f1p 0 cparasitic c=20f
xcw2 f1n 0 cparasitic c=20f
xcw3 f2p 0 cparasitic c=20f
xcw4 f2n 0 cparasitic c=20f

* reference taps on the DACs' inputs, into ideal virtual grounds
v1ph h1p 0 0.40
v1nh h1n 0 0.40
v2ph h2p 0 0.40
v2nh h2n 0 0.40
* F1
bw1p0 w1p0 0 v = 0.40 + 0.056 * (v(a0) - v(a0b)) / {vdd}
bw1p1 w1p1 0 v = 0.40 - 0.056 * (v(a1) - v(a1b)) / {vdd}
bw1p2 w1p2 0 v = 0.40 + 0.056 * (v(a2) - v(a2b)) / {vdd}
bw1p3 w1p3 0 v = 0.40 - 0.056 * (v(a3) - v(a3b)) / {vdd}
bw1p4 w1p4 0 v = 0.40 + 0.056 * (v(a4) - v(a4b)) / {vdd}
bw1p5 w1p5 0 v = 0.40 - 0.056 * (v(a5) - v(a5b)) / {vdd}
bw1p6 w1p6 0 v = 0.40 + 0.056 * (v(a6) - v(a6b)) / {vdd}
bw1n0 w1n0 0 v = 0.40 - 0.056 * (v(a0) - v(a0b)) / {vdd}
bw1n1 w1n1 0 v = 0.40 + 0.056 * (v(a1) - v(a1b)) / {vdd}
bw1n2 w1n2 0 v = 0.40 - 0.056 * (v(a2) - v(a2b)) / {vdd}
bw1n3 w1n3 0 v = 0.40 + 0.056 * (v(a3) - v(a3b)) / {vdd}
bw1n4 w1n4 0 v = 0.40 - 0.056 * (v(a4) - v(a4b)) / {vdd}
bw1n5 w1n5 0 v = 0.40 + 0.056 * (v(a5) - v(a5b)) / {vdd}
bw1n6 w1n6 0 v = 0.40 - 0.056 * (v(a6) - v(a6b)) / {vdd}
xw1p0_1 w1p0 w1p0_1 0 rppd w=0.5u l=176.96u b=0
xw1p0_2 w1p0_1 w1p0_2 0 rppd w=0.5u l=176.96u b=0
xw1p0_3 w1p0_2 w1p0_3 0 rppd w=0.5u l=176.96u b=0
xw1p0_4 w1p0_3 h1p 0 rppd w=0.5u l=176.96u b=0
xw1p1_1 w1p1 w1p1_1 0 rppd w=0.5u l=141.51u b=0
xw1p1_2 w1p1_1 h1p 0 rppd w=0.5u l=141.51u b=0
xw1p2_1 w1p2 h1p 0 rppd w=0.5u l=202.28u b=0
xw1p3_1 w1p3 h1p 0 rppd w=0.5u l=176.96u b=0
xw1p4_1 w1p4 h1p 0 rppd w=0.5u l=202.28u b=0
xw1p5_1 w1p5 w1p5_1 0 rppd w=0.5u l=141.51u b=0
xw1p5_2 w1p5_1 h1p 0 rppd w=0.5u l=141.51u b=0
xw1p6_1 w1p6 w1p6_1 0 rppd w=0.5u l=176.96u b=0
xw1p6_2 w1p6_1 w1p6_2 0 rppd w=0.5u l=176.96u b=0
xw1p6_3 w1p6_2 w1p6_3 0 rppd w=0.5u l=176.96u b=0
xw1p6_4 w1p6_3 h1p 0 rppd w=0.5u l=176.96u b=0
xw1n0_1 w1n0 w1n0_1 0 rppd w=0.5u l=176.96u b=0
xw1n0_2 w1n0_1 w1n0_2 0 rppd w=0.5u l=176.96u b=0
xw1n0_3 w1n0_2 w1n0_3 0 rppd w=0.5u l=176.96u b=0
xw1n0_4 w1n0_3 h1n 0 rppd w=0.5u l=176.96u b=0
xw1n1_1 w1n1 w1n1_1 0 rppd w=0.5u l=141.51u b=0
xw1n1_2 w1n1_1 h1n 0 rppd w=0.5u l=141.51u b=0
xw1n2_1 w1n2 h1n 0 rppd w=0.5u l=202.28u b=0
xw1n3_1 w1n3 h1n 0 rppd w=0.5u l=176.96u b=0
xw1n4_1 w1n4 h1n 0 rppd w=0.5u l=202.28u b=0
xw1n5_1 w1n5 w1n5_1 0 rppd w=0.5u l=141.51u b=0
xw1n5_2 w1n5_1 h1n 0 rppd w=0.5u l=141.51u b=0
xw1n6_1 w1n6 w1n6_1 0 rppd w=0.5u l=176.96u b=0
xw1n6_2 w1n6_1 w1n6_2 0 rppd w=0.5u l=176.96u b=0
xw1n6_3 w1n6_2 w1n6_3 0 rppd w=0.5u l=176.96u b=0
xw1n6_4 w1n6_3 h1n 0 rppd w=0.5u l=176.96u b=0
* F2
bw2p0 w2p0 0 v = 0.40 + 0.056 * {f2scale} * (v(b0) - v(b0b)) / {vdd}
bw2p1 w2p1 0 v = 0.40 - 0.056 * {f2scale} * (v(b1) - v(b1b)) / {vdd}
bw2p2 w2p2 0 v = 0.40 + 0.056 * {f2scale} * (v(b2) - v(b2b)) / {vdd}
bw2p3 w2p3 0 v = 0.40 - 0.056 * {f2scale} * (v(b3) - v(b3b)) / {vdd}
bw2p4 w2p4 0 v = 0.40 + 0.056 * {f2scale} * (v(b4) - v(b4b)) / {vdd}
bw2p5 w2p5 0 v = 0.40 - 0.056 * {f2scale} * (v(b5) - v(b5b)) / {vdd}
bw2p6 w2p6 0 v = 0.40 + 0.056 * {f2scale} * (v(b6) - v(b6b)) / {vdd}
bw2n0 w2n0 0 v = 0.40 - 0.056 * {f2scale} * (v(b0) - v(b0b)) / {vdd}
bw2n1 w2n1 0 v = 0.40 + 0.056 * {f2scale} * (v(b1) - v(b1b)) / {vdd}
bw2n2 w2n2 0 v = 0.40 - 0.056 * {f2scale} * (v(b2) - v(b2b)) / {vdd}
bw2n3 w2n3 0 v = 0.40 + 0.056 * {f2scale} * (v(b3) - v(b3b)) / {vdd}
bw2n4 w2n4 0 v = 0.40 - 0.056 * {f2scale} * (v(b4) - v(b4b)) / {vdd}
bw2n5 w2n5 0 v = 0.40 + 0.056 * {f2scale} * (v(b5) - v(b5b)) / {vdd}
bw2n6 w2n6 0 v = 0.40 - 0.056 * {f2scale} * (v(b6) - v(b6b)) / {vdd}
xw2p0_1 w2p0 w2p0_1 0 rppd w=0.5u l=176.96u b=0
xw2p0_2 w2p0_1 w2p0_2 0 rppd w=0.5u l=176.96u b=0
xw2p0_3 w2p0_2 w2p0_3 0 rppd w=0.5u l=176.96u b=0
xw2p0_4 w2p0_3 h2p 0 rppd w=0.5u l=176.96u b=0
xw2p1_1 w2p1 w2p1_1 0 rppd w=0.5u l=141.51u b=0
xw2p1_2 w2p1_1 h2p 0 rppd w=0.5u l=141.51u b=0
xw2p2_1 w2p2 h2p 0 rppd w=0.5u l=202.28u b=0
xw2p3_1 w2p3 h2p 0 rppd w=0.5u l=176.96u b=0
xw2p4_1 w2p4 h2p 0 rppd w=0.5u l=202.28u b=0
xw2p5_1 w2p5 w2p5_1 0 rppd w=0.5u l=141.51u b=0
xw2p5_2 w2p5_1 h2p 0 rppd w=0.5u l=141.51u b=0
xw2p6_1 w2p6 w2p6_1 0 rppd w=0.5u l=176.96u b=0
xw2p6_2 w2p6_1 w2p6_2 0 rppd w=0.5u l=176.96u b=0
xw2p6_3 w2p6_2 w2p6_3 0 rppd w=0.5u l=176.96u b=0
xw2p6_4 w2p6_3 h2p 0 rppd w=0.5u l=176.96u b=0
xw2n0_1 w2n0 w2n0_1 0 rppd w=0.5u l=176.96u b=0
xw2n0_2 w2n0_1 w2n0_2 0 rppd w=0.5u l=176.96u b=0
xw2n0_3 w2n0_2 w2n0_3 0 rppd w=0.5u l=176.96u b=0
xw2n0_4 w2n0_3 h2n 0 rppd w=0.5u l=176.96u b=0
xw2n1_1 w2n1 w2n1_1 0 rppd w=0.5u l=141.51u b=0
xw2n1_2 w2n1_1 h2n 0 rppd w=0.5u l=141.51u b=0
xw2n2_1 w2n2 h2n 0 rppd w=0.5u l=202.28u b=0
xw2n3_1 w2n3 h2n 0 rppd w=0.5u l=176.96u b=0
xw2n4_1 w2n4 h2n 0 rppd w=0.5u l=202.28u b=0
xw2n5_1 w2n5 w2n5_1 0 rppd w=0.5u l=141.51u b=0
xw2n5_2 w2n5_1 h2n 0 rppd w=0.5u l=141.51u b=0
xw2n6_1 w2n6 w2n6_1 0 rppd w=0.5u l=176.96u b=0
xw2n6_2 w2n6_1 w2n6_2 0 rppd w=0.5u l=176.96u b=0
xw2n6_3 w2n6_2 w2n6_3 0 rppd w=0.5u l=176.96u b=0
xw2n6_4 w2n6_3 h2n 0 rppd w=0.5u l=176.96u b=0

* static reference strings at the high level, for each tap's swing
vlevel1 level1 0 {0.40 + 0.056}
vlevel2 level2 0 {0.40 + 0.056 * f2scale}
vs1r0 s1r0 0 0.40
vs1r1 s1r1 0 0.40
vs1r2 s1r2 0 0.40
vs1r3 s1r3 0 0.40
vs2r0 s2r0 0 0.40
vs2r1 s2r1 0 0.40
vs2r2 s2r2 0 0.40
vs2r3 s2r3 0 0.40
xq1r0_1 level1 q1r0_1 0 rppd w=0.5u l=176.96u b=0
xq1r0_2 q1r0_1 q1r0_2 0 rppd w=0.5u l=176.96u b=0
xq1r0_3 q1r0_2 q1r0_3 0 rppd w=0.5u l=176.96u b=0
xq1r0_4 q1r0_3 s1r0 0 rppd w=0.5u l=176.96u b=0
xq1r1_1 level1 q1r1_1 0 rppd w=0.5u l=141.51u b=0
xq1r1_2 q1r1_1 s1r1 0 rppd w=0.5u l=141.51u b=0
xq1r2_1 level1 s1r2 0 rppd w=0.5u l=202.28u b=0
xq1r3_1 level1 s1r3 0 rppd w=0.5u l=176.96u b=0
xq2r0_1 level2 q2r0_1 0 rppd w=0.5u l=176.96u b=0
xq2r0_2 q2r0_1 q2r0_2 0 rppd w=0.5u l=176.96u b=0
xq2r0_3 q2r0_2 q2r0_3 0 rppd w=0.5u l=176.96u b=0
xq2r0_4 q2r0_3 s2r0 0 rppd w=0.5u l=176.96u b=0
xq2r1_1 level2 q2r1_1 0 rppd w=0.5u l=141.51u b=0
xq2r1_2 q2r1_1 s2r1 0 rppd w=0.5u l=141.51u b=0
xq2r2_1 level2 s2r2 0 rppd w=0.5u l=202.28u b=0
xq2r3_1 level2 s2r3 0 rppd w=0.5u l=176.96u b=0

.options method=gear reltol=1e-4

.control
save v(vdd) v(a0) v(a1) v(a2) v(a3) v(a4) v(a5) v(a6) v(b0) v(b1) v(b2) v(b3) v(b4) v(b5) v(b6)
save i(v1pg) i(v1ng) i(v2pg) i(v2ng) i(v1ph) i(v1nh) i(v2ph) i(v2nh) i(vvrefp)
save i(vs1r0) i(vs1r1) i(vs1r2) i(vs1r3) i(vs2r0) i(vs2r1) i(vs2r2) i(vs2r3)
tran 50p 562.5n 0 250p

* Set the threshold and the running worst
meas tran supply find v(vdd) at=10n
let half = supply / 2
let worst = 0
let missing = 0

* Compare each F1 tap's steps with its reference tap's, both sides and both edges
foreach tap 0 1 2 3 4 5 6
  let rise = -1
  let fall = -1
  meas tran rise when v(a$tap)=$&half rise=1
  meas tran fall when v(a$tap)=$&half fall=1
  if rise lt 0
    let missing = missing + 1
  end
  if fall le rise
    let missing = missing + 1
  end
  let before = rise - 2n
  let rise_at = rise + 15.625n
  let fall_at = fall + 15.625n
  let ref_tap = $tap
  if $tap gt 3
    let ref_tap = 6 - $tap
  end
  let iref = 1
  meas tran iref find i(vs1r$&ref_tap) at=10n
  let errors = vector(4)
  let index = 0
  foreach side p n
    foreach node g h
      let base_$node = 1
      let rise_$node = 1
      let fall_$node = 1
      meas tran base_$node find i(v1$side$node) at=$&before
      meas tran rise_$node find i(v1$side$node) at=$&rise_at
      meas tran fall_$node find i(v1$side$node) at=$&fall_at
    end
    let errors[index] = abs((rise_g - base_g) - (rise_h - base_h)) / (2 * iref) * 100
    let errors[index + 1] = abs((fall_g - base_g) - (fall_h - base_h)) / (2 * iref) * 100
    let index = index + 2
  end
  let tap_worst = maximum(errors)
  echo "f1_tap$tap = $&tap_worst"
  let worst = worst + (tap_worst gt worst) * (tap_worst - worst)
end

* Compare each F2 tap's steps with its reference tap's, both sides and both edges
foreach tap 0 1 2 3 4 5 6
  let rise = -1
  let fall = -1
  meas tran rise when v(b$tap)=$&half rise=1
  meas tran fall when v(b$tap)=$&half fall=1
  if rise lt 0
    let missing = missing + 1
  end
  if fall le rise
    let missing = missing + 1
  end
  let before = rise - 2n
  let rise_at = rise + 15.625n
  let fall_at = fall + 15.625n
  let ref_tap = $tap
  if $tap gt 3
    let ref_tap = 6 - $tap
  end
  let iref = 1
  meas tran iref find i(vs2r$&ref_tap) at=10n
  let errors = vector(4)
  let index = 0
  foreach side p n
    foreach node g h
      let base_$node = 1
      let rise_$node = 1
      let fall_$node = 1
      meas tran base_$node find i(v2$side$node) at=$&before
      meas tran rise_$node find i(v2$side$node) at=$&rise_at
      meas tran fall_$node find i(v2$side$node) at=$&fall_at
    end
    let errors[index] = abs((rise_g - base_g) - (rise_h - base_h)) / (2 * iref) * 100
    let errors[index + 1] = abs((fall_g - base_g) - (fall_h - base_h)) / (2 * iref) * 100
    let index = index + 2
  end
  let tap_worst = maximum(errors)
  echo "f2_tap$tap = $&tap_worst"
  let worst = worst + (tap_worst gt worst) * (tap_worst - worst)
end

* Print the worst only when every edge was found
if missing eq 0
  echo "level_error_pct = $&worst"
else
  echo "fdac7: $&missing tap edges not found"
end

* Report the reference current of both DACs, averaged over the run
meas tran refp_avg avg i(vvrefp) from=10n to=562.5n
let reference_ua = -refp_avg * 1e6
echo "reference_ua = $&reference_ua"
.endc
.end
