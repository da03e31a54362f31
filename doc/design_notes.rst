Design notes
============

The loop is built as the plan gives it, with node 1 at 0.1 V a unit of x1 and the quantiser's outer level at 0.21875 V differential. The values that follow from the coefficients are C1 = 31.3 pF, Gm1 = 25 uS, Gm2 = 2.8 uS, Gm3 = 23.5 nS, C2 = 10 pF, a DAC1 unit of 88 nA and a DAC2 unit of 112 nA. Figures below are from the schematic at tt unless a corner is named, each from ``signoff sim`` of the bench named while designing; the whole-circuit figures are in the README, from the clean-clone run of commit 1fa1680.

Departures from the plan
------------------------

Gm1 and Gm2 are cascoded on both sides. The plan's uncascoded cell gave a differential DC gain of 24, which puts the first integrator's leak near 5 kHz, above the resonator's 2.31 kHz, so the NTF zeros would be lost. The cascoded Gm1 has a gain of about 540 at 1.62 V.

The CMFB sense inputs of Gm1 and Gm2 are ports (SENSEP, SENSEN), tied to the outputs at the top level. This lets the stability bench break each common-mode loop at a gate.

Gm3 has balanced 1:80 PMOS and NMOS mirror outputs, so it puts no common-mode current on node 1.

DAC2 is its own cell, ``dac2``, with the unit stacks of DAC1 cut to two PMOS and three NMOS devices of the same W/L and no dummies. A DAC2 unit error enters at the second integrator, so it reaches the input through the first integrator's derivative: with the loop coefficients it counts (k2/k1)(2 pi f/fs) of a DAC1 error, a fifth of it as an rms over the band. Its units read 0.31 % sigma over four samples at tt (DAC1: 0.12 % over 40), from ``signoff sim`` of a scratch copy of the dac_match deck with the two DACs swapped, which is not committed, which adds about 0.06 % of DAC1 equivalent mismatch, and it removes 111 devices from every whole-circuit time point.

Design failures
---------------

.. list-table::
   :header-rows: 1
   :widths: 35 35 30

   * - Failure
     - Cause
     - Fix
   * - Gm1's outputs collapsed to 0.2 V at 1.62 V.
     - The pfet_01v8 threshold is near 1.05 V at L = 4 um, so the degenerated loads could not carry 15 uA.
     - The loads are pfet_01v8_lvt; that device was added to the sizing tables.
   * - Gm1's differential DC gain was 24.
     - Uncascoded loads and pair, each output about 0.5 Mohm.
     - NMOS and PMOS cascodes, with a replica bias for each cascode gate.
   * - With the NMOS cascode gate on a 0.994 V ladder tap the weak-inversion pair had 40 mV of drain-source voltage.
     - Body effect on the low-threshold cascode, with its source near 0.6 V.
     - An internal replica of the cascode stacked on a diode sets its gate near 1.17 V, leaving the pair about 0.19 V.
   * - Phase margins of the common-mode loops were 1 deg (Gm1) and 15 deg (Gm2).
     - The loop crossed unity near 2.5 MHz, above the pole at the loads' gate node.
     - A lower-impedance load replica (1/3.75 of a load), degenerated split-tail sense pairs (about 500 kohm in Gm1, 200 kohm in Gm2) and 2 pF and 1 pF common-mode capacitors. The margins are now 59.6 and 59.5 deg at tt, 63.9 and 64.5 at ss, and 54.6 and 54.0 at ff.
   * - The first stability bench read the node-1 loop as positive feedback below 300 Hz.
     - Both common-mode loops were broken at once, so node 2's loop was open at ac and coupled back through Gm3.
     - The bench holds two copies of the loop filter, each with one loop broken.
   * - The Gm1 linearity bench read 0.01 uS.
     - The outputs were held at the ladder tap, which the load current pulled to 70 mV.
     - The outputs are held by a stiff bench source.
   * - Gm1 read 21.2 uS against 25 uS.
     - The degeneration was sized from a resistor test that gave 17.9 kohm for 54 um; in the bench the kit's resistor gives about 21 kohm.
     - The degeneration is 45 um long, for 24.9 uS.
   * - The whole loop ran away to code 7 with a 0.45 uA differential current into node 1.
     - The top level wired the trim bits into the trim DAC in reversed order, so code 64 was applied as code 1.
     - The trim DAC is wired T0 to S0.
   * - The trim DAC read 4 LSB of DNL at the major carry with widths scaled by the bit weight.
     - The kit's narrow-width effect makes 1 um devices carry more current per micron than wide ones.
     - Every element and reference is built from one 1 um unit with the kit device's multiplier. A first check then read a unit near 2 nA against 1.58 nA and a carry step that is not yet one step; the transfer bench is listed as not built.
   * - A whole-circuit clock cost 3.7 s of CPU at tt on the convert bench (the tree before this change, 2 mismatch samples, 3684 s of CPU for 2 x 498 clocks, on a shared machine).
     - The decks capped the step at 100 ns, which forced 78 of the 166 accepted points a clock; the Sparse 1.3 solver; every device evaluated at every Newton iteration, the 81 devices of the ten DAC reference legs among them.
     - A 1 us maximum step (in a 57-clock cut of the tone deck run straight in ngspice, node 1 and node 2 at the 40 sampling edges moved by at most 0.41 mV against the 100 ns run, with the same 40 codes), ``.options klu``, device bypass, the reference legs as one stack of ten-finger devices of the same finger width and total area, and DAC2 as its own cell with short unit stacks. The figures are under CPU time below.
   * - With trtol at the analog default of 7 (``set xtrtol=7``) a copy of the convert bench at tt, run with ``signoff sim``, read loop_stable 7.7 and 13.1 LSB and convert_gain 12.3 % in the second sample, against 3.6 to 3.9 LSB and 1.2 to 2.4 % at trtol 1.
     - At the falling clock edge a 0.5 ns step let Newton settle the StrongARM latches in their other stable state while the clock, the tail and the precharge were all steady, so the SR latches flipped and the DAC fed back a wrong code. A scratch deck of the whole circuit at tt, held at +8.9 mV with the trim overridden for 1.3 ms and not committed, counted the clock edges at which the code held during the DAC pulse differed from the one decided: 12 of 146 at trtol 7. At trtol 7, Gear integration made it worse (98 edges), and so did stronger precharge devices (95 with the output precharge at 2 um, 55 with all four) and non-overlapping evaluation and precharge clocks (84), so the circuit was left as it was. The same deck counted none at trtol 1, with the 100 ns or the 1 us step.
     - trtol stays at the 1 that ngspice sets with the bridges. A reltol of 1e-4 with trtol 7 also counted none in the scratch deck but cost more than trtol 1.
   * - Noise reads 6.05 uV at ff against 6 uV (4.20 uV at tt), and read 6.27 uV at ff before the DAC reference legs became one ten-finger stack.
     - Not analysed yet.
     - Listed in ``signoff/pending``.
   * - The start-up bench read 238 to 277 us against 100 us (277 us at ss).
     - Every bias current settled within 11.2 us; the two integrator common modes settled last, at 257 and 260 us at tt, behind DAC1's source gate node, which settled at 264 us. That node holds the gates of every DAC1 source stack, about 30 pF, and only one unit sink (88 nA) pulled it down from the supply. DAC2's smaller gate node settled at 39 us. The times are from ``signoff sim`` of a scratch copy of the start-up deck that also reads the gate nodes, which is not committed.
     - The source reference is ten source legs fed by ten sink legs, as the sink reference is, so ten unit currents charge the node for about twice the gate load. The unit source became four 3.2/20 segments, the same W/L over the stack in 256 um2 instead of 400, because the kit's statistical models stop at L = 20 um and a drawn unit splits into two mirrored halves of two segments. ``startup`` now reads 64.2 us at tt, 71.3 us at ss and 58.1 us at ff (``signoff sim signoff/apatrim.toml startup`` at each corner), and a reference of four legs, with the earlier source of five 4/20 segments, read 108 us at tt and 119 us at ss. ``dac_sigma`` moved from 0.116 % to 0.180 % (40 samples at tt), against 0.3 %; the source reference adds 0.79 uA.

CPU time
--------

A whole-circuit clock of the convert bench at tt costs 0.88 s of CPU, and one of the tone bench 0.90 s, with KLU, device bypass, trtol 1, a 1 us maximum step, the DAC reference legs as ten-finger stacks and the short DAC2 stacks. The tree before these changes cost 3.70 s. The figures are from ``signoff sim signoff/apatrim.toml convert --corner tt`` (2 mismatch samples of 498 clocks, 878 s of CPU, with two other simulations on the eight cores) and ``signoff sim signoff/apatrim.toml tone --corner tt`` (562 clocks, 507 s), and from the same convert run of the old tree (3684 s, with four to six other simulations). KLU, bypass, the 1 us step and the fingered reference legs together read 1.41 s with six to eight other simulations and 1.07 s with two, and the short DAC2 stacks took that to 0.88 s. The cost that is left is in the devices that switch or sit in long stacks: 7 StrongARM comparators of 29 devices, the 90 devices of the DAC drivers, and 117 stack devices in the DAC1 unit sources and sinks.

The clean-clone run of ``.ci/run`` on commit 1fa1680 took 12 minutes of wall time and 54 CPU-minutes on eight cores. Its six convert runs took 365 to 469 s and its tone run 512 s, each while eight other simulations shared the cores. The agreement runs still to come add nine whole-circuit runs of about 290 clocks, near 40 CPU-minutes at this cost.

Device bypass moved the convert figures by no more than the decision noise of the triangular reading. With the same mismatch draw at tt, before the DAC2 change, bypass against no bypass read:

.. list-table::
   :header-rows: 1

   * - Figure
     - Sample 1, bypass
     - Sample 1, none
     - Sample 2, bypass
     - Sample 2, none
   * - offset_before
     - 2609.6 uV
     - 2602.8 uV
     - 1542.7 uV
     - 1542.7 uV
   * - offset_after
     - 37.5 uV
     - 51.1 uV
     - 54.5 uV
     - 51.1 uV
   * - cal_cycles
     - 247
     - 247
     - 247
     - 247
   * - convert_gain
     - 1.48 %
     - 1.33 %
     - 2.44 %
     - 2.32 %
   * - loop_stable
     - 3.08 LSB
     - 3.25 LSB
     - 3.85 LSB
     - 3.93 LSB

The tree before the change read 2026.6 and 1876.8 uV before calibration, 13.6 and 92.0 uV after it, 1.17 and 2.40 % and 3.64 and 3.88 LSB. Its offsets differ from the new ones because the 81 devices removed change the sequence of mismatch draws, so its samples are other draws of the same statistics.

The tone's SNDR moves more than the convert figures with the solver settings. On the tree of commit d6090ba it read 65.2 dB with bypass in the clean-clone run, and ``signoff sim`` of copies of the tone deck read 59.1 dB without bypass and 61.0 dB without it at a reltol of 1e-4. The clean-clone run of 1fa1680, with the DAC2 change, read 60.2 dB with bypass. A 512-clock record holds 12 noise bins in band, and the cause of this spread is not analysed further; every reading is above the 56 dB row.
