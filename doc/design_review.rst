Design review
=============

The plan was reviewed before design work by readers who had only the requirements and the plan. They worked concrete cases through it with loop models and pole solutions, and reported faults that they could show. A second reading of the plan added cases 13 to 16, and a reading of the landed project with its model and engine added cases 33 to 37. Cases 38 to 47 come from a review of the fourth-order plan, Bunif4, whose readers rebuilt each pulse shape and both resonators in exact discrete time, and cases 48 to 56 from a review of Bunif4's first cut. The table keeps each finding with the fix as built and the test or run that covers it. A row that is not met stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - 1
     - The resonator's zero at -w0 breaks the FIR match when the F DAC pulses are half a cycle late. A best fit leaves 7.7% of the NTF impulse as error and costs SNDR and tone accuracy.
     - serious
     - The F taps come from rising-edge flip-flops R1, R3, R5 and R7, so bit n drives whole-cycle pulses from n+1 to n+2 and onward. The Fc taps come from falling-edge copies. The fit is then exact with k0 = 1/3 and Fc = -1/2, +1/3, -1/6, 0.
     - ``fit`` bench (``fit_ideal`` row), ``tone`` and ``dac_current`` rows
   * - 2
     - The NRZ pulse keeps sinc(pi/4) = 0.900 of its fundamental at fs/4, so Rin equal to the parallel tap resistance lifts the tone by about 1 dB.
     - serious
     - Rin is 5.25 units against 18 for each F tap, about 1.17 times the parallel tap resistance, which centres the recovered tone on the transistors. Full scale is set by the bitstream.
     - ``tone`` row at every corner, ``tone_mismatch``
   * - 3
     - In calibration mode ``dout`` carried the delayed ``cal_bit``, so the engine saw no oscillation.
     - serious
     - The ``dout`` flop samples the comparator latch in every mode, and the ``cal_bit`` mux sits after it.
     - ``oscillator`` bench (``dout_edge_error``); ``logic`` bench, whose corner cases calibrate through ``dout``
   * - 4
     - An oscillation whose amplitude is limited by the op-amp's swing runs 1.4% to 8.6% below the AC notch.
     - serious
     - A limiting transconductor from the Rp-Cp midpoints into the virtual grounds sets the amplitude while the op-amp stays linear.
     - ``oscillator`` bench (``freq_error_pct``, ``amplitude_mv``)
   * - 5
     - 40 dB of op-amp gain damps the resonator to zeta = 0.02 to 0.034, and the oscillator may not start at ss_hot.
     - serious
     - Loaded DC gain of at least 60 dB, a fixed Q-tuning skew, and an oscillation push above the worst damping.
     - ``opamp`` bench (``dc_gain_db``), ``calibration`` bench (``zeta_worst``), ``oscillator_start`` row
   * - 6
     - The notch error chain reaches 1.69% with a one-sided 0.39% count.
     - serious
     - Both ``dout`` edges are counted and the nearer of the two codes around the crossing is kept. The worst case is 1.3%.
     - ``notch`` and ``notch_mismatch`` rows, judged on the extracted core at the code that the engine finds
   * - 7
     - The trim range runs out at ff_cold.
     - serious
     - The fixed part of each bank places every corner's best code at least one step inside the range.
     - ``calibration`` bench (``best_code`` at each corner)
   * - 8
     - The calibration sequence fails on its error paths, and a retry overruns 8,192 cycles.
     - serious
     - Counting starts after 32 consecutive periods, a count outside 512 +- 35% is a failed oscillator, and no sixth window is run. The worst case with one repeated kick is 7,881 cycles, because the kick waits 8 cycles for the delay line to hold only ``cal_bit``.
     - ``logic`` bench cases ``no_oscillation``, ``decaying_ring``, ``out_of_range`` and ``kick_retry``; ``calibration_cycles`` row
   * - 9
     - Excluding bins around the tone from a 1,024-point record reads SNDR up to 4.8 dB high.
     - serious
     - SNDR subtracts a least-squares sine and integrates the residual over every in-band bin.
     - ``tests/test_measure.py``, ``sndr_transistors`` row
   * - 10
     - One tone offset is no SNDR budget, because the ideal loop spans 37.1 to 53.8 dB over offsets.
     - serious
     - The model's ``sndr_db`` is the minimum over eight offsets at -6 dBFS, 65,536 cycles each (16,384 until the worst offset was seen to spread by more than 1 dB over noise seeds), and the median is printed beside it.
     - ``model_sndr`` row; datasheet SNDR-against-offset plot
   * - 11
     - The DAC-ratio reference was zero, because the four signed taps cancel.
     - minor
     - The reference is the sum of the tap magnitudes carrying the undelayed bit.
     - ``tests/test_measure.py``, ``dac_current`` row
   * - 12
     - The input pair is short of headroom at 1.08 V with ``vcm`` = 0.45 V.
     - minor
     - ``vcm`` is 0.40 V with references of 0.75 V and 0.05 V, and the input pair has L of at least 0.5 um.
     - ``opamp`` bench (``tail_margin_mv`` at ss_cold)
   * - 13
     - An input tone present during calibration pulls the oscillator by up to 9%, so the search settles about 7% low without ``error``.
     - serious
     - In calibration mode the outer ends of Rin are switched from the inputs to ``vcm``, which keeps the loading.
     - ``oscillator`` bench runs with a -6 dBFS tone applied
   * - 14
     - The op-amp can latch with both outputs near ``vdd``, where the PMOS pair is off and CMFB on NMOS loads cannot lift the first stage.
     - serious
     - A start-up device acts when the output common mode is far above ``vcm``.
     - ``startup`` bench starts from both outputs at ``vdd`` as well as from a supply ramp
   * - 15
     - A median over eight tone offsets passes the binding SNDR row while the worst offset misses 36 dB.
     - serious
     - The model's ``sndr_db`` is the minimum over the eight offsets, with the median printed beside it.
     - ``model_sndr`` row
   * - 16
     - Rows that the requirements take from the extracted layout are judged on the schematic.
     - serious
     - The drawn resonator core has its own configuration of kind ``analog`` with DRC, LVS and the op-amp rows on its extraction, and every bench of the modulator simulates that extraction.
     - ``bunif_core`` configuration; ``notch`` and ``model_notch`` rows on the extracted core
   * - 17
     - Clocked transistor runs cost 6.8 s a cycle with ``trtol=1``, so CI could not grow and a two-core machine could not land it.
     - serious
     - The stops at the default truncation tolerance come from steps of 0.2 to 0.4 ns that land on the StrongARM regeneration 1.5 to 2.2 ns after a rising edge. The testbench places solver breakpoints every 0.25 ns over that window, and the clocked runs use the default tolerance (about 135 time points a cycle against 205). The tap buffers of the delay line are gone, and the flip-flops drive the reference inverters. The 500-cycle spectrum run left CI, and ``sndr_transistors`` reads ``modulator.sndr_db``.
     - README run times; whole ``.ci/run``
   * - 18
     - The oscillator start figure counted from a resonator that already carried the loop's signal.
     - serious
     - The ``oscillator`` bench starts from rest with ``osc`` and ``cal_mode`` high from reset and the tone applied, kicks at code 16 and then steps to the corner's best code.
     - ``oscillator_start`` row
   * - 19
     - The oscillation sat up to 0.11% from the AC notch at the calibrating codes.
     - minor
     - ``freq_error_pct`` is printed at each corner's best code and held within 0.1% by a row of the project's own. The amplitude resistors were retuned on the drawn core.
     - ``oscillation_frequency`` row
   * - 20
     - A 400-point SNDR is a pessimistic estimate of the loop's SNDR.
     - minor
     - ``make spectrum`` runs 1,124 cycles with the last 1,024 kept, and its result is recorded in the README.
     - ``make spectrum``
   * - 21
     - The comparator's reset kicks the summing node just before the next decision.
     - minor
     - The ``summing`` bench clocks the comparator on the Fc DAC and prints the settling after a tap edge and its time constant at every corner.
     - ``summing_settle`` row
   * - 22
     - The CMFB tail had -2.8 mV and -5.1 mV of VDS - VDSAT at the slow corners.
     - serious
     - Both PMOS pairs have their own wells on their tails, the input pair is 192 um and the CMFB pair 96 um wide. Every saturated op-amp device keeps at least 50 mV.
     - ``opamp_headroom`` row (``tail_margin_mv``)
   * - 23
     - The stretch rows ``model_sndr_40`` and ``jitter`` were missing from the pending list.
     - minor
     - Both were listed until the model printed them, and the ``model`` bench now prints ``sndr_db`` and ``jitter_loss_db``.
     - ``model_sndr_40`` and ``jitter`` rows
   * - 24
     - The extracted op-amp could not be judged in its own network.
     - serious
     - The core has op-amp input pins ``ap`` and ``an`` apart from the virtual grounds ``xp`` and ``xn``, joined in ``bunif_mod``. The ``opamp`` bench breaks the loop between them inside the drawn cell, and ``signoff/bunif_core.toml`` judges it with DRC and LVS.
     - ``bunif_core`` configuration
   * - 28
     - Eight 500-cycle runs at 3.5 s a cycle do not fit two cores.
     - serious
     - See 17. Each bench's core-minutes are tabled in the README.
     - README run times
   * - 29
     - The 400-cycle SNDR spans 36 to 49 dB over input phases on an ideal loop.
     - serious
     - The stimulus phase stays at zero. The typical damping and trim error were kept small (worst damping within 0.005 at every code, best code within half a step).
     - ``sndr_transistors`` row; ``make spectrum``
   * - 30
     - The ``opamp`` bench read device vectors that extraction renumbers, and held code 16 alone.
     - minor
     - The headroom comes from a schematic op-amp in the same bench, and the loop gain is taken at codes 0, 16 and 31 with the worst printed.
     - ``opamp`` bench
   * - 31
     - The oscillator bench kicked at the wrong code.
     - minor
     - See 18.
     - ``oscillator`` bench
   * - 25
     - The model's own error sets the calibrated code. A model notch 0.7% low passes the 1% row and makes the search keep a code that is 1.6% off on the extracted core.
     - serious
     - The model's natural frequency and damping at every code come from a pole fit of the extracted core's AC response, simulated by the same bench at the same corner and sample. Its own notch and damping are measured from a free ring of the model and held within 0.05% and 0.002 at every code.
     - ``model_notch``, ``model_notch_goal`` and ``model_damping_goal`` rows; ``calibration`` bench
   * - 26
     - The notch chain at the slow corners is 1.6% with a 0.3% oscillation allowance.
     - serious
     - The transistor oscillation is held within 0.1% of the AC notch at the best code (see the pending list where it is not), the model within 0.05%, and the notch is sampled with mismatch at ss_hot.
     - ``oscillation_frequency``, ``model_oscillation_frequency`` and ``notch_mismatch_ss_hot`` rows
   * - 27
     - A search that ends on code 0 returns a code that it never counted.
     - serious
     - The engine extrapolates code 0's count from codes 1 and 2 and keeps whichever of codes 0 and 1 is nearer 512. The trim range is centred so that every corner's best code is at least two steps from either end.
     - ``logic`` bench case ``crossing_0_1``; ``trim_centring`` row
   * - 32
     - Trim mismatch was sampled only at tt, where the chain has room.
     - minor
     - Four mismatch samples at ss_hot carry the notch, the step error and the damping.
     - ``notch_mismatch_ss_hot``, ``calibration_mismatch_ss_hot`` and ``damping_mismatch_ss_hot`` rows
   * - 33
     - CI had no room left. The landing run took 113 of 120 minutes on eight cores, at 157 time points a cycle and 4.0 Newton iterations a point, and 391 of the 920 MOS that every iteration evaluates were the drawn core's fingers, units and dummies.
     - serious
     - The core is simulated from the project's own extraction with parallel devices merged (79 MOS, the same 2,791 fF of wiring), which ``make layout`` writes from the layout. The comparator decides within 0.25 to 0.86 ns of the edge, so the solver's own step control passes the decision and the breakpoint window is gone (92 points a cycle). The block simulations run on a network without latches. The two-core target is missed on this machine, and the pending list says by how much.
     - ``make cost``; README run times; whole ``.ci/run``
   * - 34
     - The first bench at a corner kept its block simulations in ``build/blocks`` for the others to read, so benches shared results.
     - serious
     - The store is gone. Every command bench simulates its own block parameters in its own folder, and those simulations are made cheap instead.
     - every command bench; ``tests/test_model.py``
   * - 35
     - The engine runs on the model, whose oscillation sits within 0.003% of the AC notch, while the transistor oscillation sits +0.40% above it at ss_cold, so the calibrated code was that of an ideal oscillator.
     - serious
     - The model has an oscillation-mode frequency shift (``osc_shift``). The ``oscillator`` bench sets it to the offset that it measures on the transistors, runs the engine on the shifted model and judges the extracted core's AC notch at the code found. ``oscillation_frequency`` is out of reach after six recorded attempts and stays printed.
     - ``calibrated_notch_pct`` row; ``tests/test_model_oscillation.py``
   * - 36
     - ``make sim`` ran the typical corner and its four mismatch samples for one plot and printed nothing for most of an hour.
     - minor
     - It runs the typical corner alone and shows the bench's log as it grows: each block simulation with its time, then the transient's cycles as they pass.
     - ``make sim``; ``tests/test_progress.py``
   * - 37
     - The stretch SNDR of 40 dB is beyond the specified NTF. A one-bit loop of that NTF gives 37.5 dB at the worst of the model's eight offsets.
     - minor
     - None in Bunif, because the NTF is the specification's. ``model_sndr_40`` stays a missed stretch row, and the fourth-order variant is the design that reaches further.
     - ``model_sndr_40`` row; ``signoff/pending``
   * - 38
     - With F1 and F2 both pulsed from n+1+2k to n+2+2k, the path through both resonators has odd-sample values that no even tap cancels. The best fit misses the NTF by 5.1% of its peak, and the k0 and k1·k2 columns are equal, so the system has rank 9 of 10.
     - serious
     - F1 comes from falling-edge copies of the even rising stages, with pulses from n+2.5+2k to n+3.5+2k, and F2 stays on rising edges. The fit has full rank and the fitter refuses a rank-deficient system.
     - ``fit4_ideal`` row; ``tests/test_fit4.py`` (Bunif's F1 timing must fail)
   * - 39
     - With k0 near 0.011, resonator 1's oscillation reaches the comparator at about a fifth of the frozen Fc offset, so ``dout`` has no edges and the engine sets ``error``.
     - serious
     - The engine counts resonator 2, whose k1 path is the strongest from a resonator. Its oscillation cell is on in calibration mode and the kick reaches it through F2.
     - ``model4`` bench (``calibration_steps``, ``calibration_cycles``)
   * - 40
     - An uncounted resonator kicked through the shared taps rings to about half its -6 dBFS peak, and at zeta = -0.005 it grows about 3,000 times in one counting window.
     - serious
     - In calibration mode resonator 1 is held by switches across its Cn, and Rin and R12 are parked on ``vcm``. The switches' off coupling across Cn is 0.002 fF, against 1.3 fF for 0.1% of Cn at code 0.
     - ``rest_hold`` row (``rest4`` bench) with its planted fault; ``tests/test_model4.py`` (rest at zeta = -0.005); ``notch_res1`` and ``notch_res2`` rows
   * - 41
     - With both cores on one code the worst-offset SNDR falls from 50.0 dB at the exact notch to 44.7 dB at a common error of 1.45%, so 48 dB cannot hold where the code lands half a step away.
     - serious
     - The model row is 46 dB at the calibrated code at every corner, and 48 dB is a stretch row.
     - ``model_sndr``, ``model_sndr_48`` and ``model_sndr_30`` rows
   * - 42
     - A Bunif4 cycle costs about twice Bunif's, and Bunif alone already fills the two-core budget.
     - serious
     - One transistor tone run of Bunif4 is in CI, at tt. Its cost a cycle is measured (``make cost4``), and the slow corners' tone is a make target until the cost allows it.
     - ``make cost4``; README run times; ``ci_time`` in ``signoff/pending``
   * - 43
     - The overload row was decided by where a 4,096-point record falls, which moves the SNDR by 4.6 dB on a healthy loop.
     - minor
     - Recovery is judged on the resonator envelopes from 256 cycles after the burst and on a 16,384-cycle model record (finding 55).
     - ``overload_res1``, ``overload_res2`` and ``overload_sndr`` rows of ``bunif4``
   * - 44
     - At 0 dBFS resonator 2 reaches 3.1 times its -6 dBFS peak, so its op-amp clips.
     - minor
     - The model clips each resonator at the knee of a differential DC sweep of the core, a block simulation at the bench's corner (0.79 to 0.80 V differential).
     - ``model4`` block simulations; ``tests/test_model4.py``
   * - 45
     - Quantisation noise at the worst offset is -56.2 dBFS, so -60 dBFS of circuit noise costs 1.5 dB.
     - minor
     - The noise budget is -62 dBFS over the band, held by a row of the project's own on the ``.noise`` estimate of the clock-stopped network, which the model also carries.
     - ``noise`` row of ``bunif4``
   * - 46
     - The power budget left out the second op-amp's share and the longer delay line.
     - minor
     - 3.5 mW designed and a 4 mW limit at typical. Each core's op-amp has its own copy of the 10 uA reference.
     - ``power`` row of ``bunif4``
   * - 47
     - The F1 DAC ratio was estimated at about 0.3. The retimed loop gives 0.35 to 0.36.
     - minor
     - The row stays at 0.5, and the expected figure is 0.35.
     - ``dac_current`` row of ``bunif4``
   * - 48
     - The delay line is most of a clocked cycle. Bunif4's 29 ``sg13g2_dfrbp_1`` are 986 of its about 1,230 MOS, and a second copy of Bunif's delay line raised a 24-cycle typical run from 90.8 to 137.3 s.
     - serious
     - The solver settings of finding 49 came first. CI with the four Bunif4 tones then stays within its budget of 100 minutes on eight cores (README, run G1), so the half-cycle stages keep their flip-flops and no lock-up latch was built.
     - ``make cost``, ``make cost4``; README CI time
   * - 49
     - Clocked runs used gear integration with a T/32 step cap, the costliest settings. Trapezoidal integration with KLU and a T/8 cap took 0.67 of the time on both cost decks.
     - serious
     - Bunif's clocked runs take trapezoidal integration, KLU and a T/8 cap, with gear at T/32 as the fallback after a stop. Side by side, a Bunif cycle costs 0.63 of the old settings' time, and Bunif's eight modulator runs kept every row (README, runs K5 and B1). On Bunif4 the same settings cost 0.72 on the 24-cycle deck, but they stopped the tone at all four corners in run G1, so Bunif4's clocked runs keep gear at T/32. The oscillator bench and both fits keep gear at T/32 too, because the trapezoidal rule at T/8 read the oscillation 0.1% low. A relative tolerance of 2e-3 saved only 0.89 and 0.91 more on the cost decks, so it was not taken.
     - ``make cost``, ``make cost4``; every modulator row of ``bunif`` and ``bunif4``
   * - 50
     - The F DAC's NMOS switches pass F2's 0.54 V level with about 0.5 V of gate drive at 1.08 V, so F2's tap 3 sat 12.7% of its swing off its level at ss_cold.
     - serious
     - Each tap side is an inverter between ``vrefp`` and ``vrefn`` followed by a divider, whose level is a resistor ratio. The ``fdac7`` bench reads the worst tap of F1 and F2 at 0.30%, 0.46%, 0.46% and 0.22% at tt, ss_cold, ss_hot and ff_cold, against 18.2% for the first cut at ss_cold.
     - ``fdac_level`` row of ``bunif4`` at every corner; Bunif4's ``tone`` row at tt and ``make tone4_corners``
   * - 51
     - At ss_cold on the typical code resonator 2 swings from 0.008 to 0.928 V a side and the loop no longer modulates; an input overload could reach the same state, and a one-bit fourth-order loop need not leave it.
     - serious
     - The ``model4`` bench follows each -6 dBFS record with a 200-cycle 0 dBFS burst and another 16,384 cycles at -6 dBFS, at every corner. A resonator is back within its -6 dBFS swing when the median of its envelope over 256 cycles, from 256 cycles after the burst, is under its peak in the clean record before it. The model's envelope is back under 0.9 of the clean peak within the first 256 cycles at every corner (run G4), so no recovery mode was built. ``make overload4`` runs the same burst on the transistors at tt over 1,112 cycles with the same figures; it has not been run to its end, and ``signoff/pending`` says so.
     - ``overload_res1``, ``overload_res2`` and ``overload_sndr`` rows of ``bunif4``; ``make overload4`` (not yet recorded)
   * - 52
     - ``make spectrum4`` ran 4,196 cycles, about eight hours, so it had never been run.
     - minor
     - ``make spectrum4`` runs 1,124 cycles and keeps the last 1,024, as Bunif's long record, and writes its figures to ``doc/spectrum4.txt``.
     - ``make spectrum4`` (not yet recorded; ``signoff/pending``)
   * - 53
     - ``make cost`` and ``make cost4`` side by side both ran ``make layout``, and one of them simulated a 2-MOS netlist that the other was writing.
     - minor
     - ``make layout`` draws and extracts in a folder of its own and renames the GDS and the netlist into ``build/layout`` at the end. Two ``make layout`` runs started two seconds apart both left 79 merged MOS.
     - two ``make layout`` runs side by side (design notes)
   * - 54
     - With rail switching, a divider whose Thevenin resistance is 1% of the string moves the switch's resistance into the divider, and the level shifts by up to 19.4% (F2).
     - serious
     - Each divider's Thevenin resistance (18 to 40 kohm) is a designed part of its tap, with the string shortened to match, and the inverter's spread over the corners stays under 0.4% of the upper arm at any scale up to 3. Taps 0 and 6 return their lower arm to the other side's inverter, which cuts their upper arm to 62 kohm and lets them settle in half a cycle.
     - ``fdac_level`` row of ``bunif4``; ``tests/test_fdac7.py``
   * - 55
     - Clean 16,384-cycle records of the fourth-order loop spread by up to 4 dB with the start state alone, so comparing the record after a burst with one before it judges chance.
     - serious
     - No record is compared with another. The SNDR after the burst is held to the ``model_sndr`` limit of 46 dB at the worst offset. The envelope is held by its median over 256 cycles against the clean record's peak, because a peak against a peak is a coin toss for a loop that has recovered: every 256-cycle window of a clean record reaches 98 to 99% of its peak.
     - ``overload_sndr``, ``overload_res1`` and ``overload_res2`` rows of ``bunif4``
   * - 56
     - At two thirds of a cycle's cost, CI with Bunif4's corner tones came to about 90 minutes before the new rows.
     - serious
     - Bunif4's configuration starts first in CI on three cores, and Bunif's configurations run niced on the other five, so that no more runs than cores go at once. With all four Bunif4 tones CI ran past its 120 minutes on this machine (README, runs H2 and H3), so CI runs the tone at tt and the corner tones are ``make tone4_corners``, as in finding 42. CI's time and core-minutes are in the README (runs G1, G3, G4 and H4). The Bunif4 mismatch tone is ``make tone4_mismatch``, a make target outside CI, recorded in ``doc/tone4_mismatch.txt`` (four samples at tt, tone +0.093 to +0.519 dB).
     - README CI time and core-minutes; ``ci_time`` in ``signoff/pending``
