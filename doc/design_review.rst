Design review
=============

The plan was reviewed before any circuit was drawn, by reading and by calculation with the normalised loop. A second reading of the plan and the specification added the row on calibration at 0 mV. The rows after it come from a reading and a clean-clone run of the first whole circuit, and from its work over the corners. Each row names the case that failed, how serious it was, what was changed, and the test or run that covers it now. A run named here is a bench of ``signoff/apatrim.toml`` unless it says otherwise.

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
     - ``startup`` and ``pm_bias`` at tt, ss and ff, and the start-up and stability benches at the slow-cold crossing with low passives (``ss_rclow``, 1.62 V, 0 C) in ``make crossing`` (design notes).
   * - A search that keeps a bit on the sign of the sum alone stops on the code just below zero, leaving up to a whole 126 uV step (154 uV at an offset of -2051 uV).
     - serious
     - A bit is kept while the triangular sum stays above minus half a step (9.5 counts, ``HALF_STEP`` in the logic). The trim DAC is sized for a DNL under 0.25 LSB.
     - ``offset_after`` at tt, ss and ff with two mismatch samples; the logic testbench (``logic_bench``) with the offsets -2051 uV and +102.5 uV at 0.5 step of DNL at the major carry, and codes either side of the carry; the trim rows ``trim_dnl`` and ``trim_monotonic``.
   * - Steering one current between the outputs moves the differential current by I, not 2I, which halves the trim span to 4 mV.
     - serious
     - Each trim element is a source-and-sink pair, so flipping element 0 moves 3.15 nA (126 uV) and the span is 8.0 mV.
     - ``offset_before`` and ``offset_after`` at every corner, and the trim transfer bench's rows (step, span, DNL and smallest step over the 128 codes) at tt, ss and ff with two samples.
   * - Node 2 keeps integrating after the decision, so its waveform peaks near twice the sampled value and leaves DAC2 and Gm2 out of saturation.
     - serious
     - ``loop_stable`` reads node 2 at the sampling edges. The quantiser LSB is 62.5 mV (REFP - REFN = 0.25 V) and C2 is 10 pF.
     - ``loop_stable`` at tt, ss and ff, and the block benches at the fast crossing with low passives and 1.62 V (``ff_lowv``) in ``make crossing``, where one whole-circuit convert run read loop_stable 3.77 LSB (design notes).
   * - The SQNR at the slow corner was overstated (57.8 to 59.5 dB, not 61.2 dB), and DAC1 mismatch at 0.3 % sigma fails a two-sample SNDR row about once in three.
     - serious
     - The budget takes 59.5 dB, a 4 uV noise target and DAC1 units sized for 0.15 % sigma.
     - ``dac_sigma`` with 40 samples, ``noise``, and ``sndr`` at ss with two samples through the model, whose parameters come from block benches at the same corner and sample. The model also put the comparators' threshold spread among the largest terms at ss, and the comparator's preamplifier was enlarged for it (design notes, model).
   * - The resonator's DC gain of 0.978 and a strong-inversion Gm1 pair put the gain error at -4.8 to -7.3 % at ff and 70 C.
     - serious
     - The Gm1 pair sits in its own p-well with its body on its source, which removes the body-effect factor on the degeneration; its 2/gm (moderate inversion, about 13 % of 1/Gm1) is centred by running DAC1 at 0.96 of the input scale.
     - ``convert_gain`` at tt, ss and ff with two mismatch samples.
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
   * - A whole-circuit clock cost 3.9 s of CPU at tt, so CI's verdict depended on the machine's load.
     - serious
     - KLU, device bypass, a 1 us maximum step, ten-finger reference legs, short DAC2 stacks, trtol 2 and the extracted DAC with its fingers merged; every deck sets ``num_threads=1``.
     - The CPU time of the convert and tone benches in the clean-clone run, in the design notes.
   * - The schematics carried junction areas but no wire loads.
     - moderate
     - One estimated capacitance on every net between blocks of the top level, from a floorplan estimate; DAC1's own wiring comes from its extraction.
     - ``convert`` and ``tone`` at every corner. The start-up, noise and stability benches carry none, which is listed.
   * - The start-up bench read 238 to 277 us against 100 us.
     - serious
     - DAC1's source gates (about 30 pF) are charged by ten reference legs instead of one unit.
     - ``startup`` at tt, ss and ff, and at the crossings.
   * - The planted CMFB swap latched to a rail at ss and ff, so the stability post read no margin: a crash, not a catch.
     - serious
     - The stability bench holds each loop at its balance point, found by bisection, so a positive loop reads a negative margin.
     - The ``gm1_cmfb_swap`` fault at tt, ss and ff.
   * - The stability bench left DAC1, the trim DAC and the input switch off node 1.
     - moderate
     - They load node 1 as while converting.
     - ``pm_cmfb1`` and ``pm_cmfb2`` at tt, ss and ff. DAC2 is not on node 2, which is listed.
   * - The trim DAC's elements were kit devices with m=, whose copies share one mismatch draw; a unit read near 4 nA against 3.15 nA.
     - serious
     - Separate instances of one cell, cascoded steered sinks and 0.24 uA from four bias units in series.
     - ``trim_step``, ``trim_span``, ``trim_dnl`` and ``trim_monotonic`` at tt, ss and ff with two samples, and ``trim_transfer`` at the crossings.
   * - convert_gain read 6.04 to 7.23 % and noise 6.05 to 6.27 uV at ff. The offset_after of 153 uV at ff in the same runs has been met since the convert bench calibrates off zero.
     - serious
     - The Gm1 pair's body tie and DAC1 at 0.96 of the input scale (gain); the trim DAC rebuild, with the noise bench searching the trim code so that node 1 sits at balance (noise).
     - ``convert_gain`` and ``noise`` at tt, ss and ff.
   * - The blocks had not been run where the supply, temperature and passive ranges cross.
     - moderate
     - ``make crossing`` runs each block's bench at ff with 1.62 V and passives low, ss with passives low, ff with passives high, and the ss corner; every row was met.
     - The crossing runs in the design notes. The comparator bench gave no figures there or at tt, which is listed.
   * - The feedback DAC had no drawn array, so its matching rested on the schematic.
     - serious
     - ``layout/dac.py`` draws a common-centroid array with split series halves, interleaved reference fingers, dummies and taps.
     - ``signoff/dac.toml``: DRC, LVS, extraction, ``dac_sigma`` on the extracted array with 40 samples, and the ``dac_strap`` fault caught by LVS.
