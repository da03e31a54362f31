Apatrim datasheet
=================

Apatrim is a bridge-sensor converter IP on SKY130 for a wearable patch. It is a second-order continuous-time delta-sigma modulator with a 3-bit flash quantiser. Its loop filter is a Gm-C resonator (Gm1 into C1, Gm2 into C2, Gm3 back from the second integrator to the first), and a half-return-to-zero current DAC feeds each integrator. It runs at 128 kHz over a 4 kHz band, an oversampling ratio of 16, with a full scale of ±10 mV differential at 0.9 V common mode, and puts out a 3-bit code every clock. At every reset release it disconnects its input, measures its own offset through the loop and cancels it with a 7-bit trim current DAC at the first integrator, and then raises CAL_DONE.

Every analog block is a transistor-level schematic on the kit, except DAC1's unit array, which is drawn and simulated from its extraction. The calibration logic is SystemVerilog, co-simulated with the transistors in every whole-circuit bench.

Block diagram
-------------

::

                +-----------+        node 1 (C1)               node 2 (C2)
     INP ------>| in_switch |                                                         therm[6:0]
                | series    |-->[Gm1]--+-------------[Gm2]--+-------------+-->[7 comparators]--+
     INN ------>| and shunt |          |<--[Gm3]------------+             |                    |
                +-----------+          |<--[DAC1]<---------------+        +<--[DAC2]<--+       |
                      ^                |<--[trim DAC]            |                     |       |
                      |                          ^               +---------[drivers]---+<------+
                      | short                    | trim[6:0]                                   |
                      +---------------[calibration logic]<-------------------------------------+
                                       ^    ^      ^       ^       |
                                      CLK RST_N TRIM_OVR TRIM[6:0] +--> CODE[2:0], CAL_DONE

     REFP, REFN -->[bias]--> every current         REFP, REFN -->[ladder]--> comparator thresholds

The flash compares node 2 against a resistor ladder between REFP and REFN, so the quantiser step is (REFP − REFN)/4 = 62.5 mV differential. DAC1 and DAC2 take the same thermometer code through gates that combine it with the clock phase, so the feedback loop does not pass through the logic. Every current comes from a bias generator that forces REFP − REFN across a poly resistor, and Gm1 is set by poly degeneration, so the input-referred scale of the code is a resistor ratio times REFP − REFN.

Ports
-----

The ports are those of the ``apatrim`` subcircuit in ``top/apatrim.spice``, in its order.

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - Port
     - Direction
     - Description
   * - INP, INN
     - input
     - Bridge output, 0.9 V common mode, ±10 mV differential full scale, through the bridge's 1 kΩ arms. INN is disconnected and the Gm1 gates are shunted while RST_N is low and during calibration.
   * - REFP, REFN
     - input
     - References, 1.025 V and 0.775 V. REFP − REFN sets every bias current and the quantiser's thresholds.
   * - CLK
     - input
     - Clock, 128 kHz, 50 % duty. It drives the comparators and DAC gates through a kit clock buffer and the logic through a kit clock inverter.
   * - RST_N
     - input
     - Reset, active low. While it is low both integrators are shorted, the input is shunted, CODE is 0 and CAL_DONE is low. A rising edge starts a calibration. It must stay low for 16 clocks after the supply settles.
   * - TRIM_OVR
     - input
     - Trim override, active high. While it is high the trim code is TRIM[6:0], and after a reset release no calibration runs.
   * - TRIM6 to TRIM0
     - input
     - Trim code used while TRIM_OVR is high, TRIM6 the most significant bit. Code 64 is mid-scale.
   * - CODE2 to CODE0
     - output
     - Quantiser code, 0 to 7, CODE2 the most significant bit. It changes after each falling edge of CLK.
   * - CAL_DONE
     - output
     - High once the trim is valid, until the next reset.
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V.

The digital outputs are driven by kit ``buf_2`` cells. The benches load each with 50 fF and drive CLK, RST_N and TRIM_OVR through kit buffers.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
   * - Supply, VDD to VSS
     - 1.62 to 1.98 V, 1.8 V typical
   * - Temperature
     - 0 to 70 C, 27 C typical
   * - REFP, REFN
     - 1.025 V, 0.775 V
   * - Input common mode
     - 0.9 V
   * - Source
     - 1 kΩ in each arm
   * - Full scale
     - ±10 mV differential (a −1 dBFS tone is 8.9 mV peak)
   * - Clock
     - 128 kHz, 50 % duty
   * - Signal band
     - 4 kHz
   * - Reset after power-up
     - RST_N low for at least 16 clocks after the supply settles

The results below are judged at three corners, in which the passive components move with the transistors.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD
     - Temperature
     - Resistors and capacitors
   * - tt
     - typical
     - 1.8 V
     - 27 C
     - typical
   * - ss
     - slow
     - 1.62 V
     - 0 C
     - high
   * - ff
     - fast
     - 1.98 V
     - 70 C
     - low

Conversion
----------

The comparators decide at the rising edge of CLK and their SR latches hold the code. At the falling edge the logic registers the code and both DACs deliver their pulse during the low half of the clock. CODE therefore changes shortly after each falling edge and is read at the next rising edge, as every bench reads it. CODE counts the comparators that are high, so a bubble in the thermometer code costs one level and no more.

Averaged over many clocks, (2·CODE − 7)/7 times 12.6 mV is the differential input. The convert_gain row gives the calibrated gain error against this scale. The offset is measured again at every reset, with the input disconnected, so the bridge's own signal does not enter the trim.

Calibration
-----------

The calibration logic runs on the falling edge of CLK. A rising edge of RST_N passes through a two-stage synchroniser, and the search starts with the trim at code 64 while the input stays shunted (INN open, the Gm1 gates joined at INP's level). The search then runs as follows.

.. list-table::
   :header-rows: 1
   :widths: 22 18 60

   * - Phase
     - Falling edges of CLK after the release
     - Action
   * - Synchroniser
     - 1 and 2
     - The release reaches the search.
   * - Settle
     - 3 to 10
     - 8 cycles at trim code 64, for the loop to settle.
   * - Bit 6
     - 11 to 44
     - 2 cycles skipped, then 32 codes summed as S = Σ w·(2·CODE − 7) with the triangular weights w = 1, 2, ... 16, 16, ... 2, 1. The bit is kept while S > −10.
   * - Bits 5 to 0
     - 45 to 248
     - The same 34 cycles for each bit. As each bit is decided, the next lower bit is set to 1 for its trial.
   * - Done
     - 248
     - CAL_DONE rises, the shunt opens, INN is connected and the trim holds until the next reset.

The search takes 8 + 7 × 34 = 246 cycles after the synchroniser. A higher trim code pulls node 1 down, so a bit is kept unless S shows the offset below minus half a trim step. Half a step is about 9.5 counts of S, and S is always even because the weights sum to 272, so the threshold of −10 keeps a bit exactly when S ≥ −8. The search therefore ends on the code nearest zero offset instead of the code just below it. In the convert bench (run A, tt, sample 1) RST_N rises 0.31 ns before a falling edge of CLK, which is then the first edge, and CAL_DONE rises 1.6 ns after the 248th. The bench counts 247 rising edges of CLK from the release to CAL_DONE (the cal_cycles row), 1.93 ms at 128 kHz.

With TRIM_OVR high the trim code follows TRIM[6:0] at once, even while RST_N is low. After a release the synchroniser's two edges pass, and at the third falling edge CAL_DONE rises and the input is connected, with no search. When TRIM_OVR falls, the trim returns to the search's own register, which holds code 64 if no search ran, and no search runs until the next reset. TRIM_OVR should therefore be held for as long as the pins' code is wanted, and changed only while RST_N is low.

The trim DAC has seven binary-weighted elements steered between the two sides of node 1. Its input-referred step is 126 µV nominal and its span about ±8 mV, which bounds the offset that calibration can cancel.

Results
-------

Each row is a row of the specification's table for this IP, or one of the project's own rows. The figure is the worst over the corners and mismatch samples that the row names, and Where gives the corner and sample at which it fell. The whole-circuit benches (convert, tone, the calibrated tone and the transistor half of agree) simulate DAC1 from its extracted layout and every other block from its schematic with the estimated wire loads, and co-simulate the calibration logic. The noise, stability and startup benches and the model's block benches also take DAC1 from its extraction, with the top level's wire loads on the nets that each builds; the dac_match bench takes DAC1 from its extraction without them, and the gm1_lin and trim_transfer benches have no DAC. Every figure in this section and the curves below comes from runs A and B, listed after the table.

.. list-table::
   :header-rows: 1
   :widths: 24 13 15 12 20 8 8

   * - Row
     - Limit
     - Figure
     - Where
     - Source
     - Run
     - Status
   * - offset_after, residual input offset after calibration
     - at most 150 µV
     - 47.73 µV (44.32 µV at tt)
     - ff, sample 1
     - whole circuit, DAC1 extracted
     - A
     - met
   * - offset_after_stretch (stretch)
     - at most 60 µV
     - 47.73 µV
     - ff, sample 1
     - whole circuit, DAC1 extracted
     - A
     - met
   * - offset_before, input offset at trim code 64, nominal trim removed
     - at most 8000 µV
     - 1909.1 µV, the largest of two mismatch samples at each corner; not a bound on the spread over parts
     - ss, sample 1
     - whole circuit, DAC1 extracted
     - A
     - met
   * - cal_cycles, reset release to CAL_DONE
     - at most 256 cycles
     - 247 cycles
     - every corner and sample
     - whole circuit, DAC1 extracted
     - A
     - met
   * - convert_gain, gain error at +8.9 mV after calibration
     - at most 5 %
     - 3.82 % (0.52 % at tt)
     - ff, sample 2
     - whole circuit, DAC1 extracted
     - A
     - met
   * - loop_stable, peak quantiser input at the sampling edges at +8.9 mV
     - at most 5 LSB
     - 4.33 LSB (3.58 LSB at tt)
     - ff, sample 1
     - whole circuit, DAC1 extracted
     - A
     - met
   * - decisions_convert (own row), decisions not shown right
     - at most 0 errors
     - 0 errors
     - every corner and sample
     - whole circuit, DAC1 extracted
     - A
     - met
   * - tone_sndr, -1 dBFS 1 kHz tone over 512 clocks, trim at code 64, no device noise
     - at least 56 dB
     - 61.82 dB
     - tt
     - whole circuit, DAC1 extracted
     - A
     - met
   * - decisions_tone (own row)
     - at most 0 errors
     - 0 errors
     - tt
     - whole circuit, DAC1 extracted
     - A
     - met
   * - power, supply and references while converting
     - at most 250 µW
     - 147.7 µW
     - tt
     - whole circuit, DAC1 extracted
     - A
     - met
   * - tone_sndr_calibrated (own row), -1 dBFS 1.25 kHz tone over 512 clocks after the logic's own calibration, no device noise
     - at least 56 dB
     - 52.43 dB (55.52 dB in sample 1; 61.97 and 61.22 dB at tt)
     - ss, sample 2
     - whole circuit, DAC1 extracted
     - A
     - missed at ss, listed
   * - decisions_tone_calibrated (own row)
     - at most 0 errors
     - 0 errors
     - ss and tt, both samples
     - whole circuit, DAC1 extracted
     - A
     - met
   * - sndr, -1 dBFS in-band tone, calibrated
     - at least 56 dB
     - 56.24 dB (57.64 dB in sample 2)
     - ss, sample 1
     - model
     - A
     - met
   * - sndr_stretch (stretch)
     - at least 62 dB
     - 56.24 dB
     - ss, sample 1
     - model
     - A
     - missed (stretch)
   * - sndr_tt (own row), the sndr tone at typical
     - at least 56 dB
     - 60.14 dB (61.51 dB in sample 2)
     - tt, sample 1
     - model
     - A
     - met
   * - sndr_ff (own row), the sndr tone at the fast corner
     - at least 56 dB
     - 58.01 dB (58.09 dB in sample 2)
     - ff, sample 1
     - model
     - A
     - met
   * - model_agree, mean code over 256 cycles at -8, 0 and +8 mV, trim overridden
     - at most 0.5 %
     - 0.422 %
     - ff, 0 mV (0.141 % elsewhere)
     - model against whole circuit, DAC1 extracted
     - A
     - met
   * - decisions_agree (own row)
     - at most 0 errors
     - 0 errors
     - every corner and input
     - whole circuit, DAC1 extracted
     - A
     - met
   * - noise, input-referred, 10 Hz to 4 kHz, source excluded, an estimate from .noise
     - at most 6 µV
     - 4.03 µV (3.45 µV at tt)
     - ss
     - schematic, DAC1 extracted
     - A
     - met
   * - gm1_linearity, deviation from small-signal Gm1 over ±15 mV
     - at most 1 %
     - 0.0589 %
     - ff
     - schematic
     - A
     - met
   * - dac_sigma, DAC1 unit current sigma over mean, 40 samples
     - at most 0.3 %
     - 0.190 %
     - tt, sigma/mean of 40 samples
     - extracted DAC1 in the dac_match bench
     - A
     - met
   * - dac_sigma of the drawn array alone, 40 samples
     - at most 0.3 %
     - 0.184 %
     - tt, sigma/mean of 40 samples
     - extracted layout
     - B
     - met
   * - pm_cmfb1, phase margin of Gm1's common-mode loop
     - at least 45 deg
     - 52.88 deg
     - ff
     - schematic, DAC1 extracted on node 1
     - A
     - met
   * - pm_cmfb2, phase margin of Gm2's common-mode loop
     - at least 45 deg
     - 57.76 deg
     - ff
     - schematic, DAC2 on node 2
     - A
     - met
   * - pm_bias, phase margin of the bias generator's loop
     - at least 45 deg
     - 83.48 deg
     - ff
     - schematic
     - A
     - met
   * - startup, supply ramp to settled bias currents and common modes
     - at most 100 µs
     - 74.31 µs (66.81 µs at tt)
     - ss
     - schematic, DAC1 extracted
     - A
     - met
   * - trim_step, mean input-referred trim step
     - 113.4 to 138.6 µV
     - 131.3 to 136.0 µV
     - ss, sample 2 and ff, sample 1
     - schematic
     - A
     - met
   * - trim_span, half the range from code 0 to code 127
     - at least 8 mV
     - 8.34 mV
     - ss, sample 2
     - schematic
     - A
     - met
   * - trim_dnl, largest DNL over the 128 codes
     - at most 0.5 steps
     - 0.169 steps
     - ff, sample 2
     - schematic
     - A
     - met
   * - trim_monotonic, smallest step over the 128 codes
     - at least 0 steps
     - 0.831 steps
     - ff, sample 2
     - schematic
     - A
     - met
   * - logic_bench, failed checks of the logic's self-checking testbench
     - at most 0 checks
     - 0 checks
     - no corner
     - register-level simulation
     - A
     - met
   * - logic_reset, outputs unknown after reset in Icarus
     - at most 0 outputs
     - 0 outputs
     - no corner
     - register-level simulation
     - A
     - met
   * - flow_violations, routing and DRC violations of the logic's flow
     - 0 violations
     - 0 violations
     - routed logic
     - placed and routed logic
     - A
     - met
   * - flow_setup, worst setup slack, 5 % derate
     - at least 0 ns
     - 1934.2 ns
     - ss, −40 C, 1.60 V
     - placed and routed logic
     - A
     - met
   * - flow_hold, worst hold slack, 5 % derate
     - at least 0 ns
     - 0.109 ns
     - ff, 100 C, 1.95 V
     - placed and routed logic
     - A
     - met

The trim rows are the project's own, from the trim DAC's nominal step and span and a DNL bound of half a step. The whole-circuit rows at the corners run two fixed-seed mismatch samples each, and so do the sndr rows, whose model takes its parameters from the block benches in each sample. The convert bench holds the input at +8.9 mV in the first sample and −8.9 mV in the second from the release until CAL_DONE, so a shunt that failed to close would leave about 8.9 mV of residual, and reads the offset before calibration from the search's first window at code 64. Every whole-circuit bench counts, at each rising clock edge from the release on, the comparator bits that their own preamplifier output contradicts by more than 70 mV, the codes out of thermometer order, the pulse bits that differ from the decided ones and the clock edges crossed without a time point; a whole-circuit figure counts only where that count reads 0. A 512-clock tone holds 12 noise bins in band, and its SNDR moves by 2 to 3 dB from record to record with the input's last microvolts. The flow times the placed and routed logic at the kit's Liberty corners ss at 1.60 V and ff at 1.95 V, each at −40 C and 100 C, and the logic rows have no process corner.

The SNDR is specified at ss on the model. The whole circuit after its own calibration, on transistors, misses 56 dB at ss in both samples and meets it at tt, so the datasheet claims 56 dB on transistors at tt only; at ss the loop's quantisation noise, with the NTF zeros at 1.70 kHz, and more noise at the band edge than the model shows, leave the calibrated tone 3.6 dB short in sample 2 (design notes, calibrated tone).

.. list-table::
   :header-rows: 1
   :widths: 8 92

   * - Run
     - What was run
   * - A
     - ``signoff run signoff/apatrim.toml`` in one run of ``.ci/run`` on a clean clone of commit e1c7a45, which gives the table above. It ended in SIGNOFF OPEN: every locked row was met, the sndr stretch row printed as missed, the project's tone_sndr_calibrated row missed at ss and is on the pending list with its attempts, and the three planted faults were caught (the search's sign reversed, by logic_bench with 103 failed checks; Gm1's degeneration drawn a tenth as long, by sndr at 9.49 dB; Gm1's common-mode feedback inputs swapped, by pm_cmfb1 at −128.1 deg).
   * - B
     - ``signoff run signoff/dac.toml`` in the same run of ``.ci/run``. It ended in SIGNOFF PASS: DRC in the kit's KLayout deck and Magic's full rules, LVS (206 devices, 36 ports), extraction (3846 fF of wiring), dac_sigma (0.184 % over 40 samples) and the planted missing cascode strap, which LVS catches.

Calibrated tone
~~~~~~~~~~~~~~~

The calibrated tone bench releases the reset with the bridge at balance, lets the logic calibrate, and then converts a −1 dBFS tone at 1.25 kHz, bin 5 of a 512-clock record, so that the second and third harmonics fall in the band. The model runs on the same record after its own calibration; its mismatch sample is another draw from the same spread as the whole circuit's, so it calibrates to another code. Run A:

.. list-table::
   :header-rows: 1

   * - Corner and sample
     - Trim code
     - SNDR
     - Second, third harmonic
     - Model: code, SNDR, third harmonic
   * - ss, 1
     - 49
     - 55.52 dB
     - −61.1, −60.5 dBc
     - 64, 54.23 dB, −57.2 dBc
   * - ss, 2
     - 57
     - 52.43 dB
     - −67.5, −55.0 dBc
     - 49, 56.25 dB, −58.7 dBc
   * - tt, 1
     - 50
     - 61.97 dB
     - −66.7, −68.0 dBc
     - 64, 61.24 dB, −65.0 dBc
   * - tt, 2
     - 57
     - 61.22 dB
     - −73.7, −64.6 dBc
     - 50, 65.46 dB, −70.2 dBc

At ss the third harmonic lies at 3.75 kHz, where the slow corner's quantisation noise is highest, and its figure there reads mostly that noise.

Model
~~~~~

The model is a behavioural model of the loop in Python that solves the two Gm-C nodes exactly between the clock's events, with parameters that the block benches measure at the corner and mismatch sample of the run: the loop filter deck, the DAC pulse deck, the comparator deck and the noise deck, on the schematic with DAC1 extracted and with the top level's wire loads. The comparators' preamplifiers lag node 2 by about 1 µs, so the model's quantiser decides on node 2 through a first-order lag of the comparators' mean measured time constant. Each node's own current is a conductance and a bend, fitted to the loop filter deck's sweep of that node. The sndr rows run it calibrated, for 32768 clocks of a 1003.9 Hz tone at −1 dBFS. The budget below runs the same tone with one impairment at a time (run A, model_sndr at ss). The quantisation case keeps only the loop's timing, finite gain, offsets and RC; each further case adds one impairment to it: the input noise, Gm1's terms above its slope, the nodes' bends, the DAC elements' spread about their mean, or the comparators' threshold spread and hysteresis. Added is the input-referred in-band noise and distortion that a case adds to the quantisation case's, √(rms² − rms_q²), zero when negative. A change to the loop moves the quantisation noise by a few tenths of a dB on its own, so a term well under the quantisation noise is not resolved.

.. list-table::
   :header-rows: 1

   * - Case
     - SNDR, sample 1
     - Added, sample 1
     - SNDR, sample 2
     - Added, sample 2
   * - quantisation
     - 58.4 dB
     - 0 (7.60 µV rms)
     - 58.9 dB
     - 0 (7.18 µV rms)
   * - noise
     - 57.0 dB
     - 4.61 µV
     - 57.9 dB
     - 3.57 µV
   * - gm1
     - 57.7 dB
     - 3.18 µV
     - 57.9 dB
     - 3.62 µV
   * - nodes
     - 58.0 dB
     - 2.17 µV
     - 58.7 dB
     - 1.58 µV
   * - dac
     - 57.1 dB
     - 4.40 µV
     - 58.8 dB
     - 1.01 µV
   * - comparators
     - 57.6 dB
     - 3.27 µV
     - 58.6 dB
     - 1.79 µV
   * - all
     - 56.2 dB
     - 6.06 µV
     - 57.6 dB
     - 4.11 µV

The block benches' own figures in the same runs stand beside the transistor rows that bound each impairment.

.. list-table::
   :header-rows: 1
   :widths: 16 42 42

   * - Impairment
     - Block benches at ss, samples 1 and 2 (run A, model_sndr)
     - Transistor row (run A)
   * - Noise
     - 4.11 and 4.04 µV, 10 Hz to 4 kHz
     - noise 4.03 µV at ss, noise bench, no mismatch sample
   * - Gm1
     - a fifth-order fit of Gm1's current over ±15 mV
     - gm1_linearity 0.056 % at ss, 0.059 % at ff
   * - Nodes
     - node 1's current within 0.019 and 0.022 nA of its line over ±0.15 V, node 2's within 0.47 and 0.54 nA over ±0.4 V
     - tone_sndr_calibrated, which misses at ss
   * - DAC
     - DAC1's seven element currents spread by 0.21 and 0.23 % (sigma over mean)
     - dac_sigma 0.190 %, unit current over 40 samples at tt
   * - Comparators
     - thresholds at most 7.0 mV from their nominal levels, hysteresis at most 0.37 mV
     - no row in the specification

The agree bench (run A) runs the whole circuit and the model for 256 cycles after 16 of settling, with the trim held at code 64 by the override pins and no device noise in either; the model takes its parameters from the block benches at the same corner, with no mismatch sample. One code in 256 cycles is 0.14 % of 10 mV. The difference is model minus transistors.

.. list-table::
   :header-rows: 1

   * - Corner
     - Input
     - Transistors, mean code
     - Model, mean code
     - Difference, % of 10 mV
   * - tt
     - −8 mV
     - 1.2539
     - 1.2500
     - −0.14
   * - tt
     - 0 mV
     - 3.4805
     - 3.4844
     - +0.14
   * - tt
     - +8 mV
     - 5.7188
     - 5.7148
     - −0.14
   * - ss
     - −8 mV
     - 1.1953
     - 1.1914
     - −0.14
   * - ss
     - 0 mV
     - 3.4844
     - 3.4805
     - −0.14
   * - ss
     - +8 mV
     - 5.7695
     - 5.7734
     - +0.14
   * - ff
     - −8 mV
     - 1.3242
     - 1.3203
     - −0.14
   * - ff
     - 0 mV
     - 3.4805
     - 3.4688
     - −0.42
   * - ff
     - +8 mV
     - 5.6445
     - 5.6406
     - −0.14

Power
-----

The IP draws 147.7 µW from VDD, REFP and REFN together while converting at tt (run A, tone bench, whole circuit with DAC1 extracted; the power row). Over the same 512 clocks of that bench's record, VDD delivers 83.69 µA (150.6 µW), REFP 0.50 µA (0.51 µW), and REFN takes 4.49 µA back (−3.48 µW), read from the record's source currents; the row is the sum of the three, so the current returned into REFN counts against it. The bias generator's reference resistor ends on REFN.

The table gives each block deck's current at tt inside the agree bench (run A, agree at tt and 0 mV), with one supply source for each block: the loop filter deck at its operating point, DAC1, DAC2 and the drivers averaged over the DAC pulse bench's clocks, and the seven comparators averaged over their ramps. These are the block benches' currents, not the whole circuit's, and their sum comes from a different bench than the power row. The bias generator's current includes the reference currents that it sends to the other blocks, the trim DAC's among them. The input switch draws no static current. The calibration logic is co-simulated at register level and has no transistor power in these benches, and the clock and reset buffers are not in them.

.. list-table::
   :header-rows: 1

   * - Block
     - Current at tt
     - Power at tt
   * - Bias generator
     - 10.09 µA
     - 18.16 µW
   * - Ladder, from REFP at 1.025 V
     - 0.50 µA
     - 0.51 µW
   * - Input switch
     - no static current
     - 0
   * - Gm1
     - 41.52 µA
     - 74.73 µW
   * - Gm2
     - 15.58 µA
     - 28.04 µW
   * - Gm3
     - 4.11 µA
     - 7.39 µW
   * - DAC1
     - 2.00 µA
     - 3.61 µW
   * - DAC2
     - 1.25 µA
     - 2.24 µW
   * - Trim DAC
     - 0.0003 µA
     - 0.0005 µW
   * - Comparators, seven
     - 7.07 µA
     - 12.72 µW
   * - DAC drivers
     - 0.064 µA
     - 0.115 µW
   * - Calibration logic, clock and reset buffers
     - not in these benches
     - not in these benches
   * - Sum of the blocks
     - 81.68 µA from VDD, 0.50 µA from REFP
     - 147.5 µW

Area
----

.. list-table::
   :header-rows: 1

   * - Part
     - Area
     - Source
   * - DAC1 unit array
     - 39045 µm² (135 × 289 µm)
     - drawn, run B
   * - Calibration logic, placed and routed
     - 8657 µm² of die, with a core of 90.62 × 87.04 µm and 3885 µm² of standard cells
     - the logic's flow, run A

The other blocks are not drawn. The wire loads of the top level come from a floorplan estimate of 500 × 450 µm (design notes, wire loads), which is not a layout.

Curves
------

The PNGs are made by ``doc/plots.py`` from a run's output folder (``make plots`` reads ``build/signoff/apatrim``), except the DAC layout, which ``make layout-png`` draws from the built GDS. The five below were made from run A's folder.

.. figure:: calibration_trace.png

   Calibration at tt, sample 1, from run A's convert bench (whole circuit, DAC1 extracted). Top: each code and the running triangular mean of 32 codes, both referred to the input, and the bridge input, held at +8.9 mV until CAL_DONE, then at 0 and again at +8.9 mV. Bottom: the trim code and CAL_DONE. The dotted line marks the release of RST_N. The search's first window holds the trim at code 64 with the input shorted, and its mean is the offset before calibration (1776.7 µV in magnitude); the search ends on code 50 and CAL_DONE rises 247 clocks after the release.

.. figure:: calibrated_tone.png

   The calibrated tone's spectra at ss and tt, sample 1, from run A's tone_calibrated bench: the whole circuit (DAC1 extracted) after its own calibration, and the model on the same record after the model's own, Hann window, 250 Hz bins over the 512-clock record, in dBFS against 10 mV. The dashed line is the band edge. At ss the transistors' noise rises above the model's from about 3 kHz.

.. figure:: trim_transfer.png

   Trim DAC transfer at tt, both mismatch samples, from run A's trim_transfer bench (schematic). Top: the differential input that nulls node 1's current at each code, with Gm1 in the bench, so each curve also carries Gm1's own offset in that sample. Bottom: each step in units of the mean step over the 128 codes. The samples read a mean step of 135.3 and 131.7 µV, a span of 8.59 and 8.37 mV and a DNL of 0.14 and 0.16 step.

.. figure:: model_spectrum.png

   The model's output spectrum at ss, sample 1, from run A's model_sndr bench (model, parameters from the block benches): 32768 clocks of the calibrated model with a −1 dBFS tone at 1003.9 Hz, Hann window, 3.91 Hz bins, in dBFS against 10 mV. This sample, the sndr row's worst, reads 56.24 dB; sample 2 reads 57.64 dB.

.. figure:: dc_transfer.png

   DC transfer of the whole circuit (dots) and the model (lines) at tt, ss and ff, from run A's agree bench (whole circuit with DAC1 extracted; model). Top: the mean code over 256 cycles at −8, 0 and +8 mV with the trim held at code 64. Bottom: model minus transistors in % of 10 mV, with the limit of ±0.5 % dashed. Every point is within it, ff at 0 mV the furthest at −0.42 %.

.. figure:: dac_layout.png

   DAC1's drawn unit array as signed off in run B, drawn by ``layout/plot.py`` from the GDS that ``make`` builds.
