Design review
=============

The plan was reviewed before any circuit was drawn, by reading and by calculation with the normalised loop. A second reading of the plan and the specification added the last row. Each row names the case that failed, how serious it was, what was changed, and the test or run that covers it now. A run named here is a bench of ``signoff/apatrim.toml`` unless it says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A PMOS-input bias amplifier with its inputs at REFP = 1.15 V and a resistor tail sits below threshold at ss, 1.62 V and 0 C, and every current in the IP collapses with it.
     - fatal
     - The bias amplifier has an NMOS input pair whose tail is mirrored from a resistor to VDD. REFP is 1.025 V.
     - ``startup`` and ``pm_bias`` at tt, ss and ff. The slow-cold crossing run of ``ibias`` is not run yet and is listed in ``signoff/pending``.
   * - A search that keeps a bit on the sign of the sum alone stops on the code just below zero, leaving up to a whole 126 uV step (154 uV at an offset of -2051 uV).
     - serious
     - A bit is kept while the triangular sum stays above minus half a step (9.5 counts, ``HALF_STEP`` in the logic). The trim DAC is sized for a DNL under 0.25 LSB.
     - ``offset_after`` at tt, ss and ff with two mismatch samples. The logic testbench cases at those offsets and the trim DNL row are not built yet and are listed.
   * - Steering one current between the outputs moves the differential current by I, not 2I, which halves the trim span to 4 mV.
     - serious
     - Each trim element is a source-and-sink pair, so flipping element 0 moves 3.15 nA (126 uV) and the span is 8.0 mV.
     - ``offset_before`` and ``offset_after`` at every corner. The trim transfer bench (step, span, DNL over 128 codes) is not built yet and is listed in ``signoff/pending``.
   * - Node 2 keeps integrating after the decision, so its waveform peaks near twice the sampled value and leaves DAC2 and Gm2 out of saturation.
     - serious
     - ``loop_stable`` reads node 2 at the sampling edges. The quantiser LSB is 62.5 mV (REFP - REFN = 0.25 V) and C2 is 10 pF.
     - ``loop_stable`` at tt, ss and ff. The headroom run at ff passives and 1.62 V is not run yet and is listed.
   * - The SQNR at the slow corner was overstated (57.8 to 59.5 dB, not 61.2 dB), and DAC1 mismatch at 0.3 % sigma fails a two-sample SNDR row about once in three.
     - serious
     - The budget takes 59.5 dB, a 4 uV noise target and DAC1 units sized for 0.15 % sigma.
     - ``dac_sigma`` with 40 samples and ``noise``. The ``sndr`` row needs the model, which is not built yet and is listed.
   * - The resonator's DC gain of 0.978 and a strong-inversion Gm1 pair put the gain error at -4.8 to -7.3 % at ff and 70 C.
     - serious
     - DAC1 runs at 0.98 of the input scale, and the Gm1 pair is in weak inversion so that 2/gm is a tenth of the degeneration.
     - ``convert_gain`` at tt, ss and ff.
   * - Offsets read from a plain mean of 64 codes are off by up to 106 uV, the start-up transient fell in the offset_before window, and code 64 was read as zero although it is +63 uV.
     - serious
     - Offsets use triangular weights, RST_N stays low for 16 clocks after the supply ramp, 8 cycles are skipped after each change, and the trim's nominal value at code 64 is removed.
     - ``tests/test_measure.py`` and ``tests/test_convert.py`` (known offsets of both signs, a truncated or garbled record).
   * - At 1.2 s of CPU a clock the tone bench overruns its 10-minute budget.
     - minor
     - The whole-circuit target is 1.0 s of CPU a clock.
     - The CPU time of each whole-circuit bench, in the design notes.
   * - The example values of C1 and Gm3 did not follow from the loop coefficients.
     - minor
     - The values were recomputed with node 1 at 0.1 V a unit: C1 = 31.3 pF, Gm3 = 23.5 nS.
     - The sizing comments of ``top/apatrim.spice`` and ``cells/gm3.spice``.
   * - Calibration at 0 mV cannot tell a shunt that never closes from one that works: the open INN gate holds INP's level, so the search finds the right trim. In use the bridge sits off zero at reset and the search cancels the real signal.
     - serious
     - The convert bench holds the input at +8.9 mV (-8.9 mV in the second mismatch sample) from before the calibration reset until CAL_DONE, then steps to 0 mV, settles and reads ``offset_after``. A shunt that fails leaves a residual near 8.9 mV, outside the trim span.
     - ``offset_after`` at tt, ss and ff with two mismatch samples.
