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
   * - The model's quantiser decided on node 2 at the sampling instant, but each comparator's preamplifier lags node 2 by about 1 us, and node 2 slews during the DAC2 pulse, so model_agree missed at ff and +8 mV (0.84 %).
     - serious
     - The model's comparator deck drives triangles at 30 mV/us through each threshold, both ways, and fits each comparator's lag (0.88 to 1.08 us); the model carries the mean lag as a first-order state ahead of its quantiser. The same deck gives the thresholds, the hysteresis and a resolution time at 1 mV overdrive, and ``benches/comparator.sp`` is gone.
     - ``model_agree`` at tt, ss and ff for -8, 0 and +8 mV; the model benches print ``lag_ns``, ``threshold0_mv`` to ``threshold6_mv``, ``hysteresis_mv`` and ``resolution_ns`` at every corner.
   * - The PMOS cascode gates of Gm1 and Gm2 sat about 1.25 V below VDD, so at 1.62 V the Gm2 cascode was in triode with node 2 at 1.2 V.
     - serious
     - Not mended. Diodes of 1.4/5 um (Gm2) and 1.4/10 um (Gm1) put every load and cascode at or above its saturation voltage at ss, ff_lowv and tt, and the convert run at ff_lowv read loop_stable 4.74 LSB, but the whole-circuit tone at ss fell from 56.7 to 46.7 dB with a latch that turned on a falling edge, so the diodes are back at 1.4/20 um (design notes). With the latch mended the same diodes read 49.47 dB at ss with no flip, against 56.04 dB with the 1.4/20 um diodes on the same tree, so the flips were not what cost the SNDR. The loop-filter deck sweeps node 2 over +-0.6 V and prints the node-2 fits' largest deviations. Listed in ``signoff/pending``.
     - ``loop_stable`` and ``convert_gain`` at tt, ss and ff; convert at ff_lowv with two samples in ``make crossing``; ``g2_dev_pct`` and ``gm3_dev_pct`` from the model benches.
   * - The NTF zeros sit at 2.20 kHz at tt, because C1 and C2 carry 32.7 and 10.6 pF against 31.3 and 10 pF, and move with the RC product (1.71 kHz at ss, 2.85 kHz at ff).
     - serious
     - Not mended. Gm3 raised 10 % by its output mirrors (1:72.5) read loop_stable 5.25 LSB at ff against its 5 LSB on an earlier tree; with node 1 held at its reference it read 4.66 LSB, but the calibrated tone at ss did not improve, so the zeros wait for a trim of C1 and C2. Listed in ``signoff/pending``.
     - ``ntf_zero_khz`` printed by the model benches at every corner.
   * - The whole-circuit benches saved no comparator bits, so a latch that settled the wrong way would have fed a wrong code back unseen.
     - moderate
     - The convert, tone and agree benches save the comparator bits and the drivers' outputs and count the edges at which the code carried at mid-pulse differs from the code decided. Each NAND of the SR latch has its low-threshold input at the bottom of its stack, so its load on the latch outputs does not follow the state; on top it gave the comparators 3.4 to 4.4 mV of hysteresis at ff (design notes).
     - ``decisions_convert`` (tt, ss, ff, two samples), ``decisions_tone`` (tt), ``decisions_tone_calibrated`` (ss, tt, two samples) and ``decisions_agree`` (every corner and input), each at most 0: every bit against its own preamplifier output with a 70 mV margin, every code against thermometer order, the drivers' pulse bits against the decided ones, and every clock edge for a time point inside it. The latch-flip rows that they replace counted one flip at ss in the clean-clone run of 610dc1a, from a StrongARM pair that regenerated slower than the solver's steps; the pair is now LVT and the SR latch's threshold sits below the latch's balance point (design notes).
   * - The DAC source-reference copies put an LVT cascode over an eight-device stack whose drain sits near 0.3 V at 1.62 V, and the source units were thought to run 1 to 3 % below the sinks.
     - moderate
     - Found, not mended. ``dac_match`` prints ``source_pct``, which reads +1.02 % at ss, -0.02 % at tt and -0.93 % at ff. The cause is mostly not the copy: each reference is one device of ten fingers, whose corner threshold shift the kit scales by the total width, so the reference moves less than the single-finger units at ss and ff; DAC2's copy also lacks headroom at ss. References of ten unit devices and a follower under DAC2's copy read -0.18, -0.02 and -0.01 %, but took DAC2's gain at ff 3 % down and loop_stable at ff to 5.15 LSB, so they were taken back (design notes). Listed in ``signoff/pending``.
     - ``source_pct`` of the dac_match bench at every corner.
   * - The model's SNDR read 54.2 and 55.4 dB at ff, and the DAC term dominated its budget at tt and ff, from a pattern in the DAC pulse deck's element steps (elements 1 and 2 +0.56 % at ff) present without mismatch. The model read 5 dB below the transistor tone at ff.
     - serious
     - The pattern came from the measurement: each clock's charge was resampled on a 2 ns grid, which caught or missed the switching spikes by where the solver's points fell. The charge is now integrated over the solver's own points. The deck also applies codes a clock at a time as the loop does, and their charges match the bit-alone sums within 0.16 % of a step and do not depend on the code before within 0.0013 %. The tone bench runs the model on its own record and prints the difference.
     - ``sndr_tt`` and ``sndr_ff`` (model, two samples, at least 56 dB) beside the locked ``sndr`` at ss; ``tone.model_difference_db`` at tt in CI, and at ss and ff in the design notes.
   * - Resizing C1 and C2 to put the NTF zeros at 2.31 kHz makes every loop rate about 5 % faster and takes loop_stable at ff over 5 LSB.
     - serious
     - C1 and C2 were not resized. Moving the zeros with Gm3 alone was tried, and it too took loop_stable at ff over its limit (5.25 LSB), against the plan's estimate of 4.01 LSB.
     - ``loop_stable`` at ff with two samples; ``ntf_zero_khz`` at every corner.
   * - CI could not stay under its CPU bound with the planned additions (185 CPU-minutes before them).
     - serious
     - CI's cost is counted in reference cuts, the first 100 clocks of the convert deck of 14c5f75 at tt run alone before the run (``make cut``), with a per-bench table of runs, clocks and time points in the design notes. The cuts taken with their figures before and after are in the design notes: a 200 ns largest step in the DAC pulse and DAC match decks, trtol 3 in the whole-circuit decks with every decision counted, one reset in convert, 16 clocks of settling in agree and tone, and a simulation a core in CI. The block benches no longer run once per corner for several benches, since benches share no results.
     - The clean-clone cost in cuts and the per-bench table in the design notes; listed in ``signoff/pending`` while over the bound.
   * - The calibrated whole-circuit tone read 55.1 dB at ss: Gm1's cascode neared triode over node 1's swing, bending its current 0.87 nA.
     - serious
     - Cascode bias tracks the pair's source, node 1 sits at its reference. ss still misses, listed.
     - ``tone_sndr_calibrated``, ``node1_bend_na``
