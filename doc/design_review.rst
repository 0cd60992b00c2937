Design review
=============

The plan was reviewed before design work by readers who had only the requirements and the plan. They worked concrete cases through it with loop models and pole solutions, and reported faults that they could show. A second reading of the plan added cases 13 to 16. The table keeps each finding with the fix as built and the test or run that covers it. A cover marked pending names the part that will carry it, and that part stands in ``signoff/pending``.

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
     - Rin is 5 units against 18 for each F tap, which is 1.11 times the parallel tap resistance. Full scale is set by the bitstream.
     - ``tone`` row at every corner, ``tone_mismatch``
   * - 3
     - In calibration mode ``dout`` carried the delayed ``cal_bit``, so the engine saw no oscillation.
     - serious
     - The ``dout`` flop samples the comparator latch in every mode, and the ``cal_bit`` mux sits after it.
     - ``oscillator`` bench (``dout_edge_error``); engine bench pending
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
     - ``notch`` and ``notch_mismatch`` rows, pending until the engine and the drawn core exist
   * - 7
     - The trim range runs out at ff_cold.
     - serious
     - The fixed part of each bank places every corner's best code at least one step inside the range.
     - ``calibration`` bench (``best_code`` at each corner)
   * - 8
     - The calibration sequence fails on its error paths, and a retry overruns 8,192 cycles.
     - serious
     - Counting starts after 32 consecutive periods, a count outside 512 +- 35% is a failed oscillator, and no sixth window is run.
     - pending with the calibration engine (``logic`` bench cases, ``calibration_cycles`` row)
   * - 9
     - Excluding bins around the tone from a 1,024-point record reads SNDR up to 4.8 dB high.
     - serious
     - SNDR subtracts a least-squares sine and integrates the residual over every in-band bin.
     - ``tests/test_measure.py``, ``sndr_transistors`` row
   * - 10
     - One tone offset is no SNDR budget, because the ideal loop spans 37.1 to 53.8 dB over offsets.
     - serious
     - The model's SNDR is taken over eight offsets.
     - pending with the model (``model_sndr`` row)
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
     - The model's ``sndr_db`` will be the minimum over the eight offsets, with the median printed beside it.
     - pending with the model (``model_sndr`` row)
   * - 16
     - Rows that the requirements take from the extracted layout are judged on the schematic.
     - serious
     - The drawn resonator core gets its own configuration of kind ``analog``, which judges ``notch``, ``opamp_gbw``, ``opamp_pm`` and ``model_notch`` on the extracted netlist.
     - pending with the drawn core
