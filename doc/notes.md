# Design notes

Each entry is a failure met while designing, with its cause and its fix.

## Loop sizing

**STF tilt of +-12% over +-160 kHz in the sizing model.** The Fc taps were applied at delays 3, 5, 7 and 9 instead of 2, 4, 6 and 8, one cycle late, so the loop filter no longer matched the target NTF near the notch. With the delays corrected the ideal loop's STF is flat at 1.11 over +-160 kHz (0.900 of the NRZ pulse), and Rin is 1.11 times the parallel tap resistance.

**Resonator swing sets the DAC resistor ratio.** The ideal loop at -6 dBFS peaks at 3.4 units of Rn times the F DAC full-scale current at the resonator output. To keep the outputs within about 0.2 V per side, each F tap is 25 times Rn (250 kohm against 10 kohm). A lower ratio would overdrive the op-amp, and a higher one makes the rppd strings long enough for their own RC to shape the DAC pulse.

## Resonator core

**Positive DC feedback.** The first op-amp netlist had the input pair's drains crossed, so outp - outn = -A(inp - inn) and the resonator's DC loop was positive. An operating point still converged and hid it until the loop-gain phase read 180 degrees at DC. The drains were swapped.

**Midpoint sensing moved the frequency.** An oscillation transconductor that senses the Rp-Cp midpoints alone injects a current in quadrature with the one that damps, so it pulled w0 and gave almost no negative damping. Each pair now senses the voltage across its Rp, which is the Cp branch current. The first amplitude-setting resistors also shifted w0 by 2.6%, and a 1.72:1 ratio between the resistor across Rn and the one across Cp fixed that.

**CMFB phase margin read from a positive loop.** The input pair's tail turns a common-mode swing of the virtual grounds into a positive common-mode loop, which made the broken-loop port impedance negative and the CMFB figure meaningless. The opamp bench now holds the op-amp inputs for AC while it measures the CMFB loop at its control node.

**CMFB control-node pole.** Long-channel loads on the CMFB node put a pole near 40 MHz and gave 21 degrees of CMFB phase margin. The CMFB share of the load moved to separate L = 1 um devices.

**Start-up latch at ss_cold.** The outputs stuck at 1.02 V because the CMFB tail ran out of headroom and the first detector never tripped. A second detector, an NMOS gated by the common-mode sense at 0.40 V, leaked at tt and ff_cold and pulled the common mode down. The detector is now a PMOS that holds the start-up node high and turns off within |VTP| of vdd.

**Output common-mode error at ff_cold.** The common mode sat 21 mV low because the fixed first-stage loads came from a different mirror than the tail. Loads derived from a replica of the tail brought it within 3 mV at every corner.

**Op-amp tails at the triode edge at 1.08 V.** At ss_cold the input tail had 15 mV and the CMFB tail -2.8 mV of VDS - VDSAT, because both PMOS pairs sat with their wells on vdd and their |VGS| near 0.52 V and 0.53 V. Each pair now has its own well on its tail, the input pair is 192 um wide and the CMFB pair 96 um. The smallest margin of any saturated op-amp device is 62 mV at ss_cold and 76 mV at ss_hot (`opamp` bench on the schematic op-amp).

**Damping that tracked the code.** The fixed 121 fF skew cap above 2Cn cancelled the op-amp's damping near code 16, but it is a larger share of Cp at the low codes, so at ss_hot the damping ran from -0.0044 at code 0 to +0.0002 at code 28, and one mismatch sample reached -0.0073. Without any skew the schematic's damping is +0.013 to +0.016 and almost flat over the codes, and the trim switches add a negative share that grows with the code. The Rn and Rp units were made four times larger (2 um by 38 um), to cut the mismatch spread of the damping.

**Damping of the drawn core.** On the first extraction the damping rose to +0.017 (ss_hot) and +0.0195 (ff_cold) at code 0 and +0.005 to +0.007 at code 30, and the best codes fell by two steps, because the core's wiring adds about 190 fF on each of outp, outn, xp, xn, midp and midn and up to 83 fF on the trim plates. Removing groups of extracted capacitors one at a time showed no single cause (the midpoints, the virtual grounds, the outputs and the trim plates each move it, and not additively). A larger skew cap (280 fF) flattens the damping over the codes and Rn 2.4% below 2Rp centres it. Both were fitted on the extracted netlist at ss_hot and ff_cold, and the fixed trim cap was cut to 1.28 pF to centre the codes again. The worst damping over 32 codes is now -0.0034 (calibration bench at each corner, extracted core).
**Merged extraction.** signoff's extraction keeps every finger, unit and dummy of the drawn core as a device, 391 MOS in all. `make layout` now writes the project's own extraction with parallel devices merged (79 MOS with `m`, and the same 2,791 fF of wiring), and every configuration simulates it. Four failures came up on the way:
- Extracting through the GDS hierarchy before merging gave one device the diffusion of a whole net (`ad` of 294 um2 on one switch against 0.76 um2 on its twin). The cell is flattened before extraction.
- Magic took every label as a port, so the subcircuit had 74 ports. Only the schematic's 16 are kept, and the 58 inner nets that the benches probe keep their labels as net names.
- The op-amp's GBW read 6.5% low, because the kit's MOS model adds its own overlap and fringe estimate unless `pre_layout=0` is given, on top of the extracted wiring. Every MOS of the extraction carries `pre_layout=0`.
- Magic leaves one net at every rppd segment that only capacitors touch, so the operating point was singular. Each such net is tied to vss through 1e15 ohm.
The op-amp's GBW and phase margin agree with signoff's extraction within 0.01 MHz and 0.01 deg at every corner, and the 32-code notch table at tt within 0.001%. The kit's mismatch reads the instance's `m` into its 1/sqrt(m w l) scaling, so a merged device draws the spread of one device of the same total size.

## Comparator

**Slow common rise after the clock edge.** Both StrongARM outputs rose together for 1.5 ns (tt) to 2.2 ns (slow corners) before they regenerated, because the weak tail held the input pair near weak inversion. The solver's step grew over that rise and failed on the regeneration, so the testbench needed a window of breakpoints. The comparator now decides within 0.41 ns (tt), 0.86 ns (ss_cold), 0.75 ns (ss_hot) and 0.25 ns (ff_cold) at 1 mV, and the window is gone. These steps led there:
- A stronger tail alone was not enough. At 4 um it cut the decision from 2.12 to 1.06 ns at tt and from 3.09 to 1.66 ns at ss_cold, and 8 um gained little more, because the pair's drains, charged from ground through a pair with about 0.67 V of gate drive, stalled the outputs near 0.5 V where both latch pairs are barely on.
- The 0.5 um input pair's gate charge loaded the tail. At L = 0.3 um the decision at ss_cold fell to 0.86 ns with the pair kept 16 um wide, and a wider pair was faster, not slower.
- Resetting the pair's drains to ground added a whole phase. Only the outputs are reset now, so the drains discharge through the latch PMOS to about one threshold and start the next decision there. After any decision both drains sit at the supply, so no memory of the last decision is left.
- Short latch devices took ss_cold from 1.66 to 1.34 ns. An NMOS latch at L = 0.13 um, a wider NMOS latch and a narrower latch PMOS gained nothing.
The price is offset. The sigma of eight samples at tt rose from 1.69 to 3.40 mV, against 5 mV, because the pair's area is smaller and the latch's short devices act sooner. The common-mode kick at the inputs fell from 322 to 190 mV at tt.

## Measurements and benches

**Short-record SNDR read low.** An unweighted least-squares sine fit on a 1,024-point record read 0.7 to 2.2 dB below a long record, because strong out-of-band noise leaks into the fitted sine through the rectangular window. The fit now weights its squared error by the Hann window.

**Trim code never changed in the AC table.** The first AC table set the code with `alterparam` and `reset`, which does not reach the values of voltage sources, so all 32 codes gave the same response. The code sources are now changed with `alter`.

**Raw-file names not found.** The raw-file reader split the header at the first "Variables:", which is inside "No. Variables:". It now splits at the section line.

**Included top level read as a B source.** A file reached by `.include` has no title line, so the top level's first line "Bunif modulator" was read as an instance of a behavioural source. Parent levels that are included begin with a comment.

**Clocked transistor runs too slow.** With `reltol=1e-4` the modulator took 8.4 s a cycle at tt, so 500 cycles would take 70 minutes. Half of that time is the delay line's 450 standard-cell transistors. `reltol=1e-3` and a 1 ns step limit bring it to about 3.5 s a cycle. KLU saved another 10%, but it stopped one run with "timestep too small" at the reference node, which then had no decoupling. KLU is not used, and each reference now has 2 pF of on-chip decoupling. The remaining overrun of the CI time is recorded in the README.

**Runs stopped with "timestep too small" at the reference node.** The oscillator run stopped at 2.14 us and one modulator run at 0.42 us, both with the trouble reported at `vrefp`. The trim banks leave the plates of their off units floating on a switch junction, and the solver had no DC path there. A shunt of 1 Tohm on every node (`rshunt=1e12`) with `gmin=1e-11` let the same oscillator deck run through. With the smallest cap of 32 fF the shunt's time constant is 32 ms, far longer than any run.

**"Timestep too small" about 2 ns after a rising clock edge.** With `reltol=1e-3` and the default truncation-error tolerance, clocked runs stopped once every few hundred cycles at every corner (at 0.6 us to 19.5 us), always 1 to 2 ns after a rising clock edge, while the comparator regenerates and the F taps switch. The node named in the message was a reference or `vcm`. Decoupling the references, a series resistor in the decoupling, larger summing-node caps, single-device DAC strings, ideal DAC resistors (as a diagnostic only), `itl4=100`, removing `gmin` and `rshunt`, plain capacitors in place of every cap_cmim (diagnostic only), a four times stronger comparator tail and `chgtol=1e-15` each moved the stop or cost as much as `trtol=1`. The cause is the step control. After a rising edge both StrongARM outputs rise together for 1.5 ns (tt) to 2.2 ns (slow corners) before they regenerate, and over that slow rise the step grows from 20 to 40 ps to 0.2 to 0.4 ns. A step that lands on the regeneration and the SR latch flip fails Newton, and so does every shorter step down to the minimum. The named node is only the first free bench node in the solver's order. The testbench now places solver breakpoints every 0.25 ns after each rising edge, from pulse sources that drive only their own resistors, and the clocked runs use the default tolerance. With breakpoints from 0.8 to 2.55 ns they ran 200 cycles through the edges where ss_cold and ss_hot had stopped, at about 135 time points a cycle against 205 with `trtol=1`, but a 500-cycle ss_cold run on the drawn core still stopped at 5.39 us, 3.5 ns after the clock source's edge. The window now reaches 4.55 ns, and a run that still stops is repeated with `trtol=1` before `reltol=1e-4`.

**Tap buffers.** The sixteen `sg13g2_buf_2` between the delay line's flip-flops and the DAC reference inverters were removed, and each flip-flop's Q and Q_N drive their tap directly. Q_N switches about 22 ps before Q, which shortens the DAC pulses by less than 0.08% of a cycle.
**DAC current window past the reference.** The modulator bench measured the DAC current between the measured clock edges 100 and 500. The reference waveform spans exactly 400 ideal periods from edge 100, and at three corners and one mismatch sample the measured edge 500 fell a few fs later, so the window check rejected the run after its transient. The window is now the reference's own span.

**Loop gain identical at three codes.** The first loop-gain sweep over codes 0, 16 and 31 set the code sources with `alter vd4 dc = $&level`, which ngspice takes as zero, so every pass ran at code 0. The level is now copied into a shell variable first (`set high = "$&level"`), and the three codes give 143, 153 and 161 MHz at tt.

**Operating point of the AC table at ss_cold.** On the drawn core the clock-stopped operating point needed source stepping at a few codes, after gmin stepping failed at a node between the segments of an oscillation-cell resistor that is switched off in modulator mode. The benches voided any run whose log said "gmin stepping failed", although source stepping then completed and the AC results were sound. A run is now voided when source stepping fails or the operating point falls back to a transient one, which is what leaves latches metastable. Tests in `tests/test_bench.py` hold both logs.

**AC table stuck at ss_cold.** On the drawn core the calibration bench's ss_cold AC table ran for over 20 minutes on one code, in ngspice's true gmin stepping after the dynamic gmin stepping had failed, and CI's 30-minute limit would have voided it. With gmin stepping skipped (`gminsteps=0`) the same operating point converges by source stepping in seconds, and the code's notch (7.541 MHz, damping -0.0020) sits where its neighbours put it. The AC table now skips gmin stepping. In CI's run one typical mismatch sample then failed source stepping at a few codes, and ngspice found those operating points by its transient method, which the benches voided. The AC table alone now keeps an operating point that the transient method finished, because its clock is stopped and no latch acts on the resonator's small-signal response. A resonator that settled in a wrong state would still fail the pole fit.

**CMFB fault no longer reached the simulation.** The planted CMFB fault patched the op-amp netlist, but once the core is drawn every bench simulates its extraction, so the patch would only have broken LVS. The fault now swaps the CMFB inputs in the netlist and the layout script alike, as a designer working from one wrong table would, and CI rebuilds the layout in the patched copy.

**Oscillation 0.6% above the notch on the drawn core.** With the larger skew cap and the extracted wiring, the oscillation sat +0.60% (tt), +0.67% (ss_hot) and +0.65% (ff_cold) above the AC notch at the best code. Rb was lengthened to 1.79 times Ra, which left +0.47% (tt) and +0.56% (ss_hot), and then to 2.08 times Ra, which gave +0.029% (tt), +0.136% (ss_hot) and +0.066% (ff_cold) with an amplitude of 269 to 274 mV per side (oscillator bench, `signoff sim` at each corner). Rb is now 2.14 times Ra, which gives -0.047% (tt) and +0.064% (ss_hot) but +0.40% at ss_cold, where it was not measured before.

**Oscillation frequency at ss_cold, further attempts.** The error at each corner is a fixed offset of -0.21% to -0.28% plus a share that grows with the amplitude, 0.0009 to 0.0012 %/mV at tt, ss_hot and ff_cold but 0.0022 to 0.003 %/mV at ss_cold, where the pair's tail has the least headroom. The Rb/Ra ratio moves every corner together (about -1.3% per unit of ratio), so it cannot close the spread alone. Oscillator bench at each corner (tt / ss_cold / ss_hot / ff_cold), on copies of the core with these sizes:

| Attempt | Change | Error (%) | Amplitude (mV a side) |
|---|---|---|---|
| 4 | tails at 0.78 of 1.8 uA, Ra and Rb at 0.86 of their length (ratio 2.14) | -0.180 / +0.149 / -0.121 / -0.145 | 128 to 175 |
| 5 | tails at 0.78, Ra 139.2 um, Rb 2 x 150.76 um (ratio 2.17) | -0.126 / +0.205 / -0.066 / -0.090 | 170 to 202 |
| 6 | as 5, with 4 um tail devices for more headroom at ss_cold | -0.119 / +0.156 / -0.081 / -0.085 | 149 to 195 |

Attempt 6 brings the amplitude inside the 0.2 V budget but leaves a spread of 0.275% between ss_cold and tt, against a window of 0.2%, and halves the small-signal start margin (-0.011 at tt). The committed core keeps Rb = 2.14 Ra, and the row stays pending at +0.40% (ss_cold). More headroom for the pair at ss_cold (its bodies on their own tail, or a wider pair for a lower source-gate voltage) is the remaining lever.

## Open points

**Oscillation amplitude.** With Rb at 2.08 times Ra the oscillation reached 269 to 274 mV per side, above the 0.2 V that the architecture allows the op-amp in oscillation mode. The counts were clean (`dout_edge_error` within 0.6), and the op-amp stayed in its output range, but Ra and Rb must both come down to restore the margin, and their ratio then retuned.

**Op-amp gain.** The loaded DC gain is 53.4 to 55.2 dB against the 60 dB budget. The damping is held within 0.005 at every code and corner of the extracted core instead, by the skew cap and Rn below 2Rp.

**Summing-node time constant.** The summing node settles to 1% of an Fc tap step with 1.7 ns or more to spare before the next sample, but its edge-to-63% time on a falling step is 3.56 ns (ss_cold) and 3.61 ns (ss_hot) against the 3.4 ns budget, because the comparator's reset kick lands with the tap edge.

**Simulation cost.** The clocked runs at the default truncation tolerance cost about 135 time points a cycle through the breakpoint window, and the drawn core's 391 MOS made up most of the device load. Both are mended below (Resonator core, "Merged extraction", and Comparator).

## Model and calibration engine

**Oscillation limiting moved the model's frequency by 1%.** The first model limited its oscillation with a damping term that followed the square of the instantaneous resonator output. Because that output leads the state's velocity by 45 degrees, the term carried a reactive part at the oscillation frequency and pulled the model's oscillation 0.98% above its natural frequency at code 16, and the engine landed one code high. The limiting now follows the envelope of the resonator state, which is constant over a cycle, so it damps without adding a harmonic. The model then oscillates within 1e-9 of its natural frequency.

**Clock jitter drifted the clock's phase.** The first model testbench added the jitter to every half period, so the edge times walked away from their ideal instants, and the SNDR with 1% rms jitter fell to about 1 dB. Each edge now moves about its own ideal instant.

**Unknown trim before reset.** The model read its natural frequency at the trim code before the engine's first clock edge, when the code was still unknown, and its state went to NaN. The model now keeps the last known code (mid-scale at power-up), and the testbench asserts reset with an edge at once.

**The engine's period window.** A window of 2.96 to 6.15 cycles, that is +-35% of a fs/4 period, misses the sampled periods at ss_hot's mid-scale code, which runs at 5.1 cycles and gives spacings of 5 and 6. The engine takes rising `dout` edges 3 to 6 cycles apart as a period. It also waits 8 cycles after raising `cal_mode` before the kick, so that the delay line holds only `cal_bit`, which makes the worst case 7,881 cycles.

**Model delay from the clock to the DAC current.** The fitted Fc taps compensate the real delay of the F DAC pulses, about 1.1 ns from the rising clock edge at ss_hot. The model takes that delay from a transient of the delay line loaded by both DACs at the same corner. Without it the model's worst offset read within 0.5 dB of the figure with it at tt, so it is a small term.

**The model's tone read 0.3 dB under the transistors' at ss_hot.** The first model placed the resonator's zero at -w0, as in the ideal design, and fitted only the gain. On the drawn core the zero sits at 1.14 (ff_cold) to 1.24 (ss_hot) times w0, because the Q-tuning skew cap and the op-amp turn the residue, and the loop's signal transfer 160 kHz from the notch follows it. The model now fits the gain and the zero at the reset code with the pole pair held at the pole fit's, and its tone at ss_hot moved from -0.06 to +0.07 dB (400 cycles, block parameters of the calibration run at ss_hot on c21bdff).

**The oscillation cell's damping read positive in one mismatch sample.** In typical sample 8 the clock-stopped operating point with `osc` high needed a transient operating point, because source stepping failed. The resonator is unstable about that point, so the transient one ended on the growing oscillation with the cell's pairs switched, and the small-signal damping read +0.041 instead of -0.029. The model then did not oscillate and the engine set `error`. The AC table with `osc` high now solves the operating point with the cell off, turns it on and solves again from there, where source stepping finishes (sample 8: -0.0287). In typical sample 4 that second solution still needed a transient operating point, and the AC analysis's own operating point, seeded by it, then finished by source stepping (-0.031). A transient operating point could therefore seed the AC analysis, but the run was void unless the last operating point finished by source stepping. That rule went with the move of the AC tables to the latch-free network, whose operating points must converge by Newton alone.

**SNDR at small inputs.** The datasheet's level sweep of the model at the typical corner (parameters of run C3) read 24.9 dB at -40 dBFS but 2.6 dB at -30 dBFS, with the bitstream's mean at -0.64 over the whole record. The model is not at fault: one resonator makes a loop that is first-order in its equivalent low-pass form, the even and the odd samples each running a first-order modulator, whose idle pattern appears at DC and fs/2 of the bandpass bitstream, and whose quantisation error at small inputs is pattern noise that moves with the input. The noiseless ideal loop of the specified NTF with a one-bit quantizer reads 0.4 dB from -60 to -40 dBFS and 6.6 dB at -30 dBFS on the same tone and record. The circuit is not changed, since the NTF is the specification's; the datasheet plots both curves and says where the modulator is meant to work.

**Block simulations repeated by every bench.** In run C3 the calibration, modulator, oscillator and model benches each simulated the model's block parameters at their corner or sample, 32 sets for 16 corners and samples, at 4 to 16 minutes each. They were then kept by the first bench that asked, under a digest of their inputs, for the others to read. That store broke the rule that benches share no results, and it is gone. Every bench now simulates its own block parameters in its own folder, on the latch-free network below.

**AC table read with the SR latch metastable.** The clock-stopped modulator held the delay line's flip-flops and the comparator's SR latch, so its operating point needed source stepping, which brought the NAND latch up symmetrically (q and qb at 0.609 V at tt). The half-way latch loaded the summing node with its gain and moved the notch by up to 34 ppm and the damping by up to 8e-5. The small-signal network is now the modulator without its delay line, with the DAC tap inputs held at the levels of the reset delay line and the SR latch set by a nodeset. A run is void unless every operating point converges without stepping and the latch comes out decided. This network replaces the transient operating points that the AC table used to keep.

**Source stepping at every code of the latch-free network.** Newton from zero did not converge, because the plates of the trim units that are off float on their switch junctions, and every operating point took about 480 iterations of source stepping. Nodesets taken from code 16 still stepped at 18 of 33 operating points. A seed solved at code 0, where every unit is off, lets Newton converge at any code in about 20 iterations. The oscillation cell needs a second seed with the cell on, solved in the same run.

**Metastable latch in the stepped seed.** Source stepping scales the nodesets with the supply, so the seed came out with the SR latch half-way (q and qb at 0.609 V at tt) and Newton spent 13 of its 20 iterations at every code walking the NAND stacks back. One more Newton operating point from the stepped seed, with the latch decided, brings every later code to 7 iterations.

**Nodesets searched at every iteration.** An operating point's time went mostly into ngspice looking up each of 1,110 nodesets at every Newton iteration that still pins them, and only 3% into device evaluation. The resistors' thermal nodes, which sit at 0 V where every node starts, and the DAC strings' joints are left out of the seed (422 nodesets), which halves the time of an operating point.

**Coarse and fine AC sweeps.** A coarse sweep to find the peak and a fine one around it gave the same fit, but every `ac` solves its operating point again, so two analyses a code cost more than the points saved. The table keeps one 241-point sweep a code.

**Tap delay at a looser tolerance.** At `reltol=1e-3` without help the step control read the F DAC current's midpoint 97 ps late with a 1 ns cap. The delay run now keeps `reltol=1e-3` with breakpoints over the current's rise after each clock edge, which reads within 2 ps of the tight run. The comparator offset ramp stays at `reltol=1e-4`, because at `1e-3` the first flip moved by two ramp steps.

**Seed of the network at ss_hot sample 4.** In the first whole run on the network, the seed's operating point at ss_hot sample 4 failed source stepping and ngspice finished it by its transient method, which voided the run. A seed is only a starting point, because every later operating point must converge by Newton alone with the latch decided, so the seed run now keeps a finished transient operating point. The same sample then ran through.

**Logic cases without the oscillation shift.** The model's new `osc_shift` parameter was missing from the logic bench's hand-written parameter files, so the model refused them and the logic rows had no value in the first whole run. Every case now gives it, and a unit test holds each case to the model's full parameter list.

**Probe operating points on the whole network.** Six operating points of the network with the two probe DACs beside it took 29 s. The probe DACs now stand alone in their own deck, and the input current takes two operating points of the network. At a mismatch sample the probe copies then draw other mismatch values than before, which moved the sample's taps by up to 0.18%.

**Probe reader took nan for a number.** Python reads "nan" as a float, so a failed probe would have passed into the model. The probe and input readers refuse any value that is not finite.

**KLU on the block simulations.** The seed's source stepping failed on a singular matrix at a trim plate, and the tap-delay transient under KLU had not finished after 10 minutes, against 90 s with the default solver. KLU is not used.

**Model SNDR set by the noise sequence.** The `.ci/run` of commit 0804c0c read the model's SNDR at ss_hot at 35.67 dB against the 36 dB limit, where run D2 had read 36.59 dB and run G1 had met it. Only the order of the core's extracted capacitors had changed ("Runs that did not repeat" below), which leaves the circuit as it was and moves the block parameters in their last digits, yet the loop then runs another bitstream. With the parameters of that run held fixed, the worst of the eight 16,384-cycle records read 35.67, 36.71, 36.82 and 36.39 dB over four noise seeds, and one offset alone (-218.75 kHz) 35.67 to 38.09 dB, so the figure was set as much by the noise sequence as by the design. The margin itself is thin at ss_hot: the nearest code leaves the notch 0.69% low, where one trim step is 1.9%, and with the model's natural frequency at that code set to 8 MHz the worst offset read 37.16 to 38.09 dB over the same seeds (scratch runs of the model with the ss_hot parameters of the `model` bench on commit 0804c0c). The `model` bench now runs 65,536 cycles a record, on which the worst offset read 36.74, 37.03 and 36.83 dB over three seeds. The trim's step is the specification's (5 bits over +-25%), so the notch error at the slow corners stays, and the figure at ss_hot is 36.74 dB (`signoff sim signoff/bunif.toml model` at each corner on the tree that became the commit that lengthened the record).

## Bunif4

**A singular fit passed as full rank.** With F1 on Bunif's rising-edge timing, the k0 and k1·k2 columns of the fourth-order basis differ only by rounding, at 1e-13 of the largest singular value. numpy's default rank tolerance (about 1.4e-14 here) called the system full rank, and the fit returned weights of +-4e9 with 5.13% error. The fourth-order fitter now passes a relative rank tolerance of 1e-9, and Bunif's timing raises the fitter's error, as a test holds.

**Heavy F DAC strings slowed resonator 2's op-amp.** A first op-amp deck built each F tap from parallel copies of a 2.25 Mohm unit, the plain way to get 2, 5, 7 and 8 unit conductances at full reference swing. Half of the strings' substrate capacitance landed on the virtual grounds, and the unity-gain frequency fell to 63.7 MHz at tt. The taps now swing 56 mV about `vcm` from a divider, so that every string is at most 360 kohm, and the op-amp reads 113 to 124 MHz.

**F2 by conductance pulled resonator 2's notch.** With F2 built as 2.97 times F1's conductance, resonator 2 sat about 1.4% below resonator 1 at every code, with a damping of 0.015 to 0.026, because the larger conductance loads its virtual grounds. The worse notch read 1.35% and the model SNDR 46.7 dB. F2 now uses F1's strings at a larger drive swing, which leaves a split of about 0.2% and a damping near 0.005.

**Fc taps probed on the whole network.** Stepping the Fc taps on the clock-stopped network sent one operating point to source stepping. The Fc, k0 and k1 weights are read on a copy of the Fc DAC instead, and F1, F2, Rin and R12 on the network, where each tap's step at a resonator output is divided by the step that its own input gives.

**Clipping level from a single-ended sweep.** A single-ended sweep through 5 kohm never left the op-amp's linear range, so it read a linear point as the clipping level. A differential drive reaches a plateau at tt, but at ss_hot the plateau creeps and the widest drive pulls the virtual grounds out of range. The level is read at the knee, where the slope falls under 5% of its value at the centre.

**Numerator fit at the peak.** The resonance is narrower than the sweep's 50 kHz step, so the pole fit leaves a residual near the peak that is a large part of the peak itself (21% at ss_hot with a 0.5% guard, and 18% at tt once the fitted Fc DAC lowered resonator 1's damping to 0.002). The numerator is fitted outside 2% of the notch, where the residual is about 1% and the gain moves by under 0.1%.

**Resonator 2 clipped in the impulse runs.** `make fit4` steps `cal_bit` with the loop open, and resonator 2 then grows on resonator 1's ringing. It clipped at 0.43 V a side before sample 20, and the fit read 8.7% and then 17% error. The impulse runs drive both F DACs at 0.3 of F1's swing over 36 samples, the responses are scaled back, and the runs use a relative tolerance of 1e-4.

**The schematic core is underdamped in Bunif4's network.** On the schematic core both resonators read a damping of -0.007 to -0.009 at tt, which alone left about 3% of fit error and moved the best code to 16. The Q-tuning skew was fitted on the extracted core, where the damping is +0.002 to +0.006 and the best code 13, so `make fit4` runs on the extracted core and needs `make layout`.

**Two cores on one bias pin.** Both op-amps' reference diodes on the `ibias` pin would have shared its 10 uA and run each core at half its bias. A mirror at the top level copies the pin's current to each core.

**The impulse deck kept the calibration switches.** Stepping `cal_bit` needs `cal_mode` high, which in Bunif4 also parks Rin and R12 and shorts resonator 1's Cn. The impulse runs use a copy of the top level in which the park and reset switches' gates are tied to their modulator-mode levels, so that `cal_mode` reaches only the delay line's mux, and a test holds that copy.

**The -30 dBFS SNDR at ff_cold.** With the Fc DAC fitted on the extracted core at tt, the model's worst offset at -30 dBFS reads 17.11 dB at ff_cold (run E2), against 22.82 dB on the first-cut taps and 21.66 dB for the ideal loop. The median stays at 24.83 dB, so one offset falls into an idle pattern. The cause has not been analysed, and no attempt at a mend has been made yet. The row stands in `signoff/pending`.

**Noise at ss_hot.** The `.noise` estimate reads -61.33 dBFS at ss_hot against -62 dBFS (run E2). The op-amp's noise reaches the input through Rin over Rn, and Rin is fixed by the full scale that the drawn core's swing allows, so the mend lies in the core's input pair. It was not attempted.

**F2's switches at the slow corners.** F2's high level (0.54 V) leaves the NMOS tap switches about 0.5 V of gate drive at 1.08 V, so their on-resistance reaches 117 kohm at ss_hot and 383 kohm at ss_cold against a 360 kohm string. The rail inverters and dividers of the section "Bunif4 F DAC" below mend it.

## Shared Bunif4 netlists and the layout run

**`make fit4` called removed functions.** The fit stopped at once on `modulator4.notch_table`, because the tone bench had moved onto the model's block simulations and its own AC deck of both cores was removed. The fit now picks its code from the model's AC table of the clock-stopped network and reads F2's scale with the model's reader.

**The op-amp deck copied the top level.** Resonator 2's op-amp deck held its own copies of the bias mirror, Rin, R12 and their park and reset switches, and only F2's scale was checked against the top level. These devices now form `bunif4_input` and `bunif4_bias` in the top level's file, and the deck places both. The clock-stopped network carries the file's other subcircuits along with it. `signoff sim signoff/bunif4.toml opamp4 --corner tt --samples 0` read 123.76 MHz and 78.26 deg on commit 10ecc97 and on commit 73d7c25, which made the change, and the rest bench read -58.843 dB on both.

**Two layout runs at once.** Two targets that each ran `make layout` side by side wrote the same GDS, `.ext` files and netlist in place, and one of them left a 2-MOS netlist (Design review, finding 53). `make layout` now draws and extracts in a folder of its own and renames the GDS and netlist into `build/layout` at the end. Note that Magic's extraction varies in its order of capacitors and in its generated net names from run to run, so two good netlists can differ in their text.

## Bunif4 F DAC

**F2's levels at the slow corners.** The `fdac7` bench reads the first-cut F DAC at 18.17% of a tap's swing at ss_cold (F2's taps 0 and 6, with F2's tap 3 at 12.07% and F1's tap 3 at 3.98%), because the NMOS switches that pass F2's 0.54 V level keep about 0.5 V of gate drive at 1.08 V. Each tap side is now an inverter between `vrefp` and `vrefn`, whose gate drive is the whole `vdd`, followed by a resistive divider whose Thevenin resistance is a designed part of the tap. The figures below come from `signoff sim signoff/bunif4.toml fdac7 --corner X --samples 0`, the first cut's from the same bench with the first-cut netlist in place of `spice/bunif_fdac7.spice`.

| F DAC | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| first cut, NMOS switches on mid-rail levels (10ecc97) | | 18.17% | | |
| rail inverters and dividers (ac428c1) | 0.295% | 0.459% | 0.455% | 0.222% |
| reference current of F1 and F2 together, mean over the run | 66.4 uA | 60.8 uA | 59.9 uA | 74.1 uA |

The first cut's two dividers drew 91 uA at ss_cold on the same bench.

**Long upper arms behind the 2-unit taps.** With every lower arm on `vcm`, F1's taps 0 and 6 read 2.4% at tt and 3.7% at ss_hot on an early version of the bench (a static reference and a 100 ohm virtual ground), while the other taps read about 0.5%. At scale 1 the upper arm is 6.25 times the Thevenin resistance, so 250 kohm of rppd sat ahead of the 320 kohm string, and the two RC lines in series left the current 1.9% short of its final value half a cycle after the edge. Taps 0 and 6 now return their lower arm to the other side's inverter, which sets the same level with an upper arm of 62 kohm, and they read 0.28% at tt. The other taps keep their lower arm on the tap's midpoint, because the cross arm draws about four times the current of a divider on `vcm`.

**The bench's own virtual ground.** Through 100 ohm every tap read 0.5% low, because the other strings' 50 uS take that share of each step from a virtual ground that moves. The bench uses 10 ohm, which leaves 0.05%.

**Reference pins through 50 ohm.** With `vrefp` and `vrefn` through 50 ohm, as in the model's probe decks, the dividers' constant current lowers every level by about 0.5%, and an edge of one DAC kicks the other DAC's current at the moment it is read, because F1's and F2's edges are half a cycle apart. The bench takes ideal references, as Bunif's DAC bench does, because both effects belong to the reference pins. Note that the modulator bench's references also come through 50 ohm, so its F DAC levels sit lower by the drop that all of the modulator's reference current makes.

**The strings' own RC in the figure.** Against a reference string on a static level, the first cut's 360 kohm taps read 0.85% more than its 90 kohm tap at tt, which was the longer strings' own settling. The reference taps now move between the design levels on the tap's own inputs, so the strings' RC cancels and the figure holds the driver alone.

**DC tap weights on the network.** The block simulations of `signoff sim signoff/bunif4.toml model4 --corner tt --samples 0` on ac428c1 read F1's taps at 1.9953, 5.0000, 7.0000 and 8 units (taps 0 to 3, scaled to tap 3, with taps 4 to 6 equal to their mirrors) and F2's at 1.9959, 4.9999, 6.9998 and 8, with F2's scale at 2.4944. Taps 0 and 6 stand 0.24% (F1) and 0.21% (F2) low, which the `fdac7` bench also shows at tt, because their level rests on the difference of two arms. The same run reads the edge-to-current delays at 1.151 ns (F1) and 0.735 ns (F2). On the `fdac7` bench the inverters' gate load delays F2's tap 0 input by 42 ps against the first cut. With the Fc taps still fitted on the first cut, the run reads the model SNDR at 47.79 dB at -6 dBFS (48.66 dB in run E1), which misses the 48 dB stretch row, and 21.66 dB at -30 dBFS, at code 13. The Fc taps are to be fitted again on the new F DAC.

**F2's switches at the slow corners.** F2's high level (0.54 V) leaves the NMOS tap switches about 0.5 V of gate drive at 1.08 V, so their on-resistance reaches 117 kohm at ss_hot and 383 kohm at ss_cold against a 360 kohm string. Reference inverters on `vrefp` and `vrefn` with a divider ahead of each string are the open mend.

**Resonator 2 overdamped in Bunif4's network.** In the clock-stopped network at tt, resonator 2 read a damping of +0.0030 to +0.0059 over the 32 codes, above 0.005 at 14 of them, and +0.0072 at ff_cold, while resonator 1 read +0.0006 to +0.0024. The drawn core is the same for both, so the cause was looked for in what the top level hangs on resonator 2, one load at a time on copies of commit 10ecc97's netlists, with the operating-point seed, AC table and pole fit of the `model4` bench at tt:

| Change to resonator 2's network | Worst damping of resonator 2 |
|---|---|
| none | +0.0059 (code 4) |
| k1 strings as ideal resistors (no rppd capacitance) | +0.0059 |
| k1 strings 2 and 4 times longer (every Fc string scaled with them) | +0.0056, +0.0055 |
| k1 strings removed from `x2` | +0.0054 |
| a second k1 load from `x2` to `vcm` | +0.0071 |
| R12 driven from an ideal copy of `x1` | +0.0059 |
| R12 replaced by a current source (no conductance at `v2`) | +0.0025 |
| F2's strings moved off `v2` | -0.0035 |
| F2's strings replaced by 20 kohm to `vcm` | +0.0070 |

The damping follows the conductance at resonator 2's virtual grounds (R12 and F2 give about 70 uS against resonator 1's 57 uS from Rin and F1), which raises the op-amp's noise gain and lowers its loop gain, by about 0.00019 of damping a microsiemens. The k1 load on the output adds about 0.0005, and the strings' capacitance nothing. Three mends were tried, and none is in the design. The row `damping_res2` stands in `signoff/pending` with its figures.

1. *Longer Fc strings.* `K1_OHMS` two and four times larger lowered the worst damping by 0.0003 and 0.0004 only (the table above).
2. *A cap across each Rp-Cp cross branch.* 12 fF from each of resonator 2's outputs to the virtual ground on its Rp-Cp side takes damping back in proportion to w0 and lifts resonator 2's notch onto resonator 1's. Resonator 2 then read +0.0022, +0.0017, +0.0029 and +0.0030 at its worst code at tt, ss_cold, ss_hot and ff_cold (10 fF: +0.0027, +0.0022, +0.0034, +0.0036), on the first-cut F DAC, commit 17d7af0. With both notches together, resonator 2's poles reach `x1` through k1, the summing node and k0, and resonator 1's numerator fit at code 16 at ss_hot left 16.7% of its peak against the bench's 15% (13.8% without the caps), so the `model4` bench stopped there, and rows that were met at ss_hot would have been lost. On the rail-switched F DAC (commit 616c224, scratch runs of the bench's operating-point seed, AC table and pole fit on copies of the netlists) the fit read 15.5% with the caps and 13.4% without. Fc strings 1.5 times longer brought it to 13.6%, but a tap step then left 3.4% of itself on the summing node at the sampling edge against 1.5% (a copy of Bunif's summing deck on the 7-tap DAC at tt), and the ss_cold operating point failed source stepping. With the summing node held at AC ground in the AC table, the fit read 9.4%, but resonator 1's damping rose to +0.0044 at ss_hot and the table no longer measured the network as it runs. At ss_cold the caps also scattered resonator 1's fitted damping to +0.0052 at code 3 against +0.002 at its neighbours. The caps were taken out.
3. *A cap with a cross resistor, and more op-amp current.* A 6 fF cap with 2.7 Mohm beside it keeps the notches 0.2% apart and damps as the 12 fF cap does with an ideal resistor (+0.0026, fit 13.3% at ss_hot), but as an rppd string of 39 segments its own capacitance left resonator 2 at +0.0051 at ff_cold and the fit at 14.4% at ss_hot. These trials ran on copies of commit 17d7af0's netlists in the same way. Resonator 2's bias raised by 25% and 50% (the top-level mirror) moved its worst damping at ss_hot from +0.0066 to +0.0062 and +0.0060 only (commit 616c224, scratch runs as above).

The open mend is less conductance on resonator 2's virtual grounds: F2 on strings 1.35 times longer at a drive swing 1.35 times larger would bring resonator 2 to resonator 1's 57 uS. That also lifts resonator 2's notch by about 0.2%, onto resonator 1's, so the fit's coupling through the summing node needs an answer of its own first.

**Noise at ss_hot.** The `.noise` estimate of the clock-stopped network, referred to the input over the band, reads -61.30 dBFS at ss_hot against -62 dBFS (602 nV/rtHz, run G4). Resonator 1's op-amp noise reaches the input through the gain Rin over the feedback (138.5 against 10 kohm), and Rin is set by the full scale that the core's swing allows. Attempt 1, more bias current for resonator 1 alone: with its mirror output at 10 and 12 um against 8 um (12.5 and 15 uA against 10 uA), the estimate read -61.50 and -61.64 dBFS (589 and 579 nV/rtHz), so the op-amp's input pair is not the whole of it, and the larger GBW lifted resonator 1's notch at the calibrated code from +0.73% to +1.97% and +2.90% while resonator 2's stayed at +0.51%, which breaks the `notch_res1` row (`signoff sim signoff/bunif4.toml model4 --corner ss_hot` on copies of commit d9b78bf with the mirror changed; power was not measured). The change is not in the design. What the noise is made of (the op-amp's pair, its loads, Rin, the F1 strings) has not been split yet, and that split is the next step before a second attempt.

**The fit's run scale smeared F1's pulses.** `make fit4` drives both F DACs at 0.3 of F1's swing, so that resonator 2 does not clip in the open-loop impulse runs. With the Thevenin resistance of taps 1 to 5 held at its design value, the upper arm is that resistance over 0.16 times the scale, which at scale 0.3 is 375 to 833 kohm of rppd whose own RC left F1's taps up to 16.5% short half a cycle after the edge (the `fdac7` bench with F1 at scale 0.3, tt, on commit a3d2a58). The fit on those responses (`make fit4` on the same commit) read 7.16% of the NTF peak, with k0 at +6.7 and k1 at -3.5, against 3.09% on the first-cut F DAC. Below scale 1 the upper arms of taps 1 to 5 now stay at their scale-1 length and the string takes the Thevenin share that they give up, so the built scales (1 and F2's) are unchanged and F1's taps at scale 0.3 read 0.07% at tt (the same bench on the tree that became commit 8b79a26).

**Resonator 2 in resonator 1's fit after the refit.** Refitted on the rail-switched F DAC, the k0 path came out at 50 kohm against 116 kohm on the first cut, with k1 at 14 kohm. Resonator 2's output reaches resonator 1's through k1, the summing node and k0, so the stronger k0 put resonator 2's poles into resonator 1's response from the input, and the one-resonance numerator fit at code 16 left 15.7% of the peak at ss_cold and 17.5% at ss_hot against the bench's 15%. A `.ci/run` of commit 90d2e47 (run G0) stopped the `modulator4` bench on it at both slow corners and was ended there. With every Fc string twice as long (`K1_OHMS` of 28 kohm) the same AC table reads 11.8% at ss_cold and 13.4% at ss_hot, and with the summing node held at AC ground 9.2% at ss_hot (scratch runs of the bench's seed, AC table and pole fit on copies of the netlists of commit 90d2e47). The cost is the summing node's settling: a tap step leaves 4.2% (tt) and 5.1% (ss_hot) of itself on the node at the sampling edge against 1.0% and 1.2%, on a copy of Bunif's summing deck with the 7-tap DAC, because the longer strings' own RC dominates (halving the comparator's kick caps moved it by 0.2% only). The Fc strings are now twice as long and the Fc DAC was fitted again.

**Trapezoidal integration stopped on Bunif4.** In run G1 the first attempt of Bunif4's tone, trapezoidal integration with KLU and a T/8 cap, stopped on "timestep too small" after 25 to 50 cycles at ss_cold and ff_cold, 200 to 225 at ss_hot and 475 to 500 at tt (the bench prints every 25th cycle), and each run repeated from reset on gear with the T/32 cap, which finished. All eight of Bunif's runs went through on it. The wasted attempts cost up to 40 minutes of a run, so Bunif4's clocked runs (`modulator4`, `make cost4`, `make spectrum4`) now start on gear with the T/32 cap, which is the deck that finished in G1, and Bunif's keep the cheaper settings. The cause of the stops was not found, and the lead left to try is trapezoidal integration with some damping of its own (ngspice's `xmu`).

**Trapezoidal integration moved the oscillation frequency.** In run G1 the oscillator bench, on trapezoidal integration with a T/8 cap, read the transistor oscillation at -0.158, +0.278, -0.058 and -0.125% from the AC notch at tt, ss_cold, ss_hot and ff_cold, against -0.057, +0.387, +0.053 and -0.020% on gear with a T/32 cap (run D2), so three corners fell outside the 0.1% row where only ss_cold had been. The shift is the same 0.10 to 0.11% at every corner, which is the phase error of the trapezoidal rule at about 0.2 rad a step at 8 MHz. The oscillator bench and Bunif's `make fit` keep gear with the T/32 cap, as `make fit4` does, and only the modulator tones of Bunif, whose rows read the bitstream, take the cheaper settings. Back on gear, `signoff sim signoff/bunif.toml oscillator --corner X --samples 0` on commit 1500719 reads -0.057, +0.387, +0.053 and -0.020% again.

**Runs that did not repeat.** In run G1 the trapezoidal attempt stopped four of Bunif's eight tones, which had all run through on the same code in run B1, and in a second `.ci/run` (G2, on commit 1347338, ended after 11 minutes) the gear attempt of Bunif4's tone stopped at ff_cold, where it had finished in G1. Magic wrote the same 1,175 capacitors of the core in another order, with other numbers and terminals in another order, on every `make layout`, and the order changes the solver's rounding, which a one-bit loop turns into another bitstream and another solver stop. The extraction script now sorts the capacitors, each with its terminals in order, and numbers them afresh, so two runs of `make layout` write the same netlist to the byte, and every run simulates the same circuit.

**The overload row judged chance.** The first overload figure held each resonator's peak over 1,024 cycles, from 256 cycles after the burst, to its peak over the clean 16,384-cycle record before it. On the model at ss_cold and ff_cold (block parameters of run G3) the ratios read 0.93 to 0.997, because every 256-cycle window of a clean record reaches 98 to 99% of the record's peak, so a loop that had recovered would fail by chance at some offset and corner. The architecture's swing budget of 0.25 V a side as the reference fared no better: resonator 2's clean peak at ss_cold reads 0.2517 V at +218.75 kHz, and its peak after the burst 0.2448 V. The row now takes the median of each resonator's envelope (the peak over each four-cycle period of fs/4) over the 256 cycles that start 256 cycles after the burst, against the clean record's peak. On the eight offsets at ss_cold (`signoff sim signoff/bunif4.toml model4 --corner ss_cold` on commit fc85ffc) that reads 0.84 to 0.88 (resonator 1) and 0.69 to 0.76 (resonator 2), and 0.70 to 0.88 over the first 256 cycles after the burst, while a resonator that stays at its clipping level would read 1.6 to 2.

**Stops at the clock source's edge.** In the `.ci/run` of commit 63df9f3 (run G3) all three gear attempts of Bunif4's tone at ff_cold stopped at 1.234375 us, the rising edge of the clock source at cycle 39.5, on "timestep too small" with the step cut to 1.2e-21 s, and the bench failed. Run G1 had passed the same corner on gear before the extraction's capacitors were sorted. Copies of the deck, run alone for 51 to 70 cycles, stopped at the clock source's rising edge at cycle 34.5 (step cap T/33), 41.5 (gear, T/32, a shorter stop time), 44.5 (trapezoidal, KLU, T/8) and 39.5 (`abstol=1e-11` alone, `vntol=1e-5` alone), always at the source's corner and never at the buffered edge. Newton failing at any step down to 1e-21 s, where every capacitor holds its node, points at the tolerance tests of the nodes without capacitance (the references and `vcm` named in each message) rather than at the circuit's motion. Gear at T/32 with both `vntol=1e-5` and `abstol=1e-11` passed the same instant and ran on. It is now a fourth attempt after the three that every other run passes on, so no other figure moves; the cause inside the solver was not found.

**Typical sample 4 stopped on trapezoidal integration.** In a `.ci/run` from a fresh clone of commit 0a655f1 (run H1), the trapezoidal attempt of Bunif's tone at tt sample 4 stopped on "timestep too small" at 3.796875 us, the clock source's rising edge at cycle 121.5, with the step cut to 4.9e-21 s and the trouble named at `vcm`, as in "Stops at the clock source's edge" above. The bench repeated the run from reset on gear with the T/32 cap, which had reached cycle 450 of 502 after 69 minutes under CI's load when the bench's 100-minute time-out ended it, so `tone_mismatch` had no value and `bunif` ended SIGNOFF FAIL. Runs G3 and G4 had run the same sample through on trapezoidal integration, and H1's other seven tones repeated run B1's figures to the last digit. The trapezoidal deck of that sample, run alone on this machine, stops at the same instant, so the stop repeats here; what differs from the runs of G3 and G4 was not found. With the fourth attempt's `vntol=1e-5` and `abstol=1e-11` added, the same trapezoidal deck stopped earlier, at the clock source's edge of cycle 67.5, so those tolerances were not made an attempt of Bunif's tones. The attempts stay as they were, and the `modulator` bench's time-out is now 150 minutes, as the `modulator4` bench's is, so that the gear repeat fits under CI's load. On gear the sample reads a +0.139 dB tone, 39.72 dB of SNDR, an F DAC ratio of 0.4027, 1.3481 mW and a model agreement of -0.099 dB, and the typical corner's rows are met (run V1: `signoff sim signoff/bunif.toml modulator --corner tt -j 5` on commit 0a655f1 with the longer time-out, 43 minutes, the sample's repeat last).

**CI past its two hours.** The `.ci/run` of commit 9a6b02d, with the `modulator` bench's 150-minute time-out, did not finish inside CI's 120 minutes, because typical sample 4's tone again stopped on trapezoidal integration and its gear repeat started late and ran slowly under CI's load. A second run of the same commit on this machine (H2) had all twelve transistor tones still running after 102 minutes when it was ended. The gear repeat costs 1.6 times a trapezoidal cycle over the whole record, so the stop must be passed on trapezoidal integration. Copies of the sample's trapezoidal deck, run to 4 us five side by side (run X1), stopped at the same 3.796875 us as before, and so did the same deck with `itl4=40` and with ngspice's default sparse solver in place of KLU. With a T/16 cap or with `xmu=0.45` the deck ran through to 4 us, the latter in the time that the plain deck took to its stop. The tone now repeats with `xmu=0.45`, which damps the trapezoidal rule a little (ngspice's coefficient is 0.5 and undamped by default), before it falls back to gear. On that attempt sample 4 reads a tone of -0.276 dB, 45.19 dB of SNDR, an F DAC ratio of 0.3886, 1.3483 mW and a model agreement of +0.316 dB, and the nominal run and samples 1 to 3 read run B1's figures (run V2). On Bunif4 the same damped attempt stopped every corner's tone (tt at 3.640625 us, ss_cold and ss_hot at 0.984375 us, ff_cold at 1.296875 us, run X2), so Bunif4's tones stay on gear. Copies of the ss_cold deck ran through 0.984375 us to 1.15 us with `xmu=0.3` or a T/16 cap, at 0.74 and 0.71 of gear's time (run K7), and 1 pF on `vcm` only moved the stop to 1.140625 us. On whole tones `xmu=0.3` stopped three of the four corners between cycles 56 and 117 and the T/16 cap all four between cycles 44 and 243 (runs X3 and X4), so every trapezoidal setting tried meets the clock-source stop on Bunif4 within a record. Bunif4's tone now takes the looser node and current tolerances as its second attempt, because its ff_cold run meets the same stop on plain gear, `trtol=1` and `reltol=1e-4`, and the three stopped attempts of about 40 cycles each sat on CI's longest run. Bunif's configuration also now runs ahead of the core's, so that its tones start a few minutes earlier. A `.ci/run` with these changes (H3) was ended after 35 minutes, because its pace still pointed to about 120 minutes. The machine is about a fifth slower than in run K5 (2.08 against 1.86 s a Bunif cycle, run K8), and with fourteen CI runs on eight cores it gave about five cores' worth of work, where eight copies of one deck each take 1.3 times their time alone (run S1). Bunif4's four tones on gear, of which the typical one alone later took 82 minutes under CI's load (run H4), were most of the rest. CI now runs Bunif4's tone at the typical corner only, `make tone4_corners` runs all four corners outside CI, and `make check` runs no more simulations than cores, Bunif4's on three and Bunif's on five. So run, CI took 95 minutes 31 s (run H4), with the typical Bunif4 tone alone at 82 minutes, so the margin under the two hours is about a fifth. The lever that would bring the other corners back is a cheaper Bunif4 cycle, whose 29 flip-flops are 986 of its about 1,230 MOS (design review, finding 48).
