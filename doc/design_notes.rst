Design notes
============

The loop is built as the plan gives it, with node 1 at 0.1 V a unit of x1 and the quantiser's outer level at 0.21875 V differential. The values that follow from the coefficients are C1 = 31.3 pF, Gm1 = 25 uS, Gm2 = 2.8 uS, Gm3 = 23.5 nS, C2 = 10 pF, a DAC1 unit of 88 nA (run at 86.25 nA, see below) and a DAC2 unit of 112 nA. Figures below are from the schematic at tt unless a corner is named, each from ``signoff sim`` of the bench named while designing; the whole-circuit figures are in the README, from the clean-clone run of commit e1c7a45.

Departures from the plan
------------------------

Gm1 and Gm2 are cascoded on both sides. The plan's uncascoded cell gave a differential DC gain of 24, which puts the first integrator's leak near 5 kHz, above the resonator's 2.31 kHz, so the NTF zeros would be lost. The cascoded Gm1 has a gain of about 540 at 1.62 V.

The CMFB sense inputs of Gm1 and Gm2 are ports (SENSEP, SENSEN), tied to the outputs at the top level. This lets the stability bench break each common-mode loop at a gate.

Gm3 has balanced 1:80 PMOS and NMOS mirror outputs, so it puts no common-mode current on node 1.

DAC2 is its own cell, ``dac2``, with the unit stacks of DAC1 cut to two PMOS and three NMOS devices of the same W/L and no dummies. A DAC2 unit error enters at the second integrator, so it reaches the input through the first integrator's derivative: with the loop coefficients it counts (k2/k1)(2 pi f/fs) of a DAC1 error, a fifth of it as an rms over the band. Its units read 0.31 % sigma over four samples at tt (DAC1: 0.12 % over 40), from ``signoff sim`` of a scratch copy of the dac_match deck with the two DACs swapped, which is not committed, which adds about 0.06 % of DAC1 equivalent mismatch, and it removes 111 devices from every whole-circuit time point.

The Gm1 input pair sits in its own p-well with its body on its source. With the body at VSS, Gm1 was 1/(nR + 2/gm) with n near 1.18 rising at ff and 70 C, and 2/gm of the pair (about 4.9 kohm, moderate inversion rather than the plan's weak inversion) is about 13 % of 1/Gm1 and does not follow the resistors. The degeneration is 50.9 um a half for 24.85 uS, and DAC1 runs at 0.96 of the input scale (0.8625 uA of reference), which centres the remaining 2/gm spread between ss and ff. Each half's p-well meets the deep n-well at VDD in a junction of 1340 um2 and 151 um, a 47.5 by 28.2 um well around the half's 45.9 by 25 um of diffusion with its gate contacts and tap ring. The junction is the kit's pw2dn card without its series resistance, read in place from the kit's ngspice library (see the pw2dn failure below). At the sources' level it holds 0.39 pF and leaks 13 fA at tt, and 3.8 pA at ff and 70 C (scratch operating points of the gm1_lin deck), so against 17.3 kohm of half degeneration it adds a zero near 24 MHz. Its capacitance stays at the typical value at every corner, 0.39 pF at ss and ff against the 0.47 and 0.30 pF of the kit's corners, because the card's multipliers are fixed: referring to the combined library's pw2dn parameter makes ngspice draw that parameter's random term again, which moved every mismatch sample (with the multipliers referred to it and no junction in the cell, trim_transfer's step at tt, sample 1, read 129.84 against 133.87 uV). When the junction went in, against the same runs without it, gm1_lin read 24.974, 22.750 and 27.621 uS at tt, ss and ff, each as before within 1.3 ppm, with dev_pct 0.0081, 0.0059 and 0.0242 %; noise at ss read 4.0360 uV as before; pm_cmfb1 at ff read 56.62 against 56.65 deg and cmfb1's DC gain 69.04 against 69.06 dB; trim_transfer at tt read a step of 133.867 and 130.650 uV, a span of 8.501 and 8.296 mV and a DNL of 0.425 and 0.120 step in samples 1 and 2, as before to six digits (``signoff sim signoff/apatrim.toml`` gm1_lin, noise, stability and trim_transfer with two samples, on the schematic).

Gm1's NMOS cascode gate comes from a replica of the cascode stacked on 150 um of res_high_po above a follower at the pair's current density, whose gate is at VCMREF and whose body is on its source, as the pair's is. The pair's drain therefore sits 0.10, 0.11 and 0.11 V above its source at ss, tt and ff (scratch operating points without mismatch, not committed), and the resistor's drop follows the bias resistor. The common-mode feedback's load replica has its own cascode, so its drain sits where the loads' do, its resistor is 100.6 um, which gives the loads' ratio of 3.745 with the end resistance, and the tail and the common-mode tails are fingers of the reference's 4 um. In the loop node 1 then sits at 0.867 to 0.895 V (the DAC pulse deck at ss, tt and ff, both samples, in the clean-clone run of e1c7a45), so by these figures the cascode keeps at least 0.14 V across it over node 1's swing of about 70 mV a side. The degeneration was shortened from 52 um, because the pair's smaller drain voltage took Gm1 down by 1.6 to 1.8 %. The design failures below give the bent output current that this replaced. The tail devices now drawn in 4 um fingers (the tail, the common-mode tails and the follower's sink) and the follower keep source and drain areas and perimeters estimated as for one diffusion row, which overstates the junctions at those nodes, all at DC or common mode, by up to about twice; they were not recomputed for the fingers.

The trim DAC is one 8/12 um NMOS cell used as separate instances, so each drawn device has its own mismatch draw: 36 in the reference, one to 32 in parallel for elements 1 to 6 and two in series for element 0. Each element is one cascoded sink steered to either output at the reference's drain voltage, so flipping an element moves the output difference by twice its current, as the source-and-sink pair of half the current did, and the logic's code sense and the nominal value at code 64 are unchanged. The reference takes 0.24 uA from four bias units in series.

DAC1's source reference is ten source legs fed by ten sink legs (see the start-up failure below), and its unit source is four 3.2/20 segments, because the kit's statistical models stop at L = 20 um.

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
     - Every element and reference was built from one 1 um unit with the kit device's multiplier. A first check then read a unit near 2 nA against 1.58 nA and a carry step that was not yet one step; see the row on m= copies below.
   * - A whole-circuit clock cost 3.7 s of CPU at tt on the convert bench (the tree before this change, 2 mismatch samples, 3684 s of CPU for 2 x 498 clocks, on a shared machine).
     - The decks capped the step at 100 ns, which forced 78 of the 166 accepted points a clock; the Sparse 1.3 solver; every device evaluated at every Newton iteration, the 81 devices of the ten DAC reference legs among them.
     - A 1 us maximum step (in a 57-clock cut of the tone deck run straight in ngspice, node 1 and node 2 at the 40 sampling edges moved by at most 0.41 mV against the 100 ns run, with the same 40 codes), ``.options klu``, device bypass, the reference legs as one stack of ten-finger devices of the same finger width and total area, and DAC2 as its own cell with short unit stacks. The figures are under CPU time below.
   * - With trtol at the analog default of 7 (``set xtrtol=7``) a copy of the convert bench at tt, run with ``signoff sim``, read loop_stable 7.7 and 13.1 LSB and convert_gain 12.3 % in the second sample, against 3.6 to 3.9 LSB and 1.2 to 2.4 % at trtol 1.
     - At the falling clock edge a 0.5 ns step let Newton settle the StrongARM latches in their other stable state while the clock, the tail and the precharge were all steady, so the SR latches flipped and the DAC fed back a wrong code. A scratch deck of the whole circuit at tt, held at +8.9 mV with the trim overridden for 1.3 ms and not committed, counted the clock edges at which the code held during the DAC pulse differed from the one decided: 12 of 146 at trtol 7. At trtol 7, Gear integration made it worse (98 edges), and so did stronger precharge devices (95 with the output precharge at 2 um, 55 with all four) and non-overlapping evaluation and precharge clocks (84), so the circuit was left as it was. The same deck counted none at trtol 1, with the 100 ns or the 1 us step.
     - trtol stays at the 1 that ngspice sets with the bridges. A reltol of 1e-4 with trtol 7 also counted none in the scratch deck but cost more than trtol 1.
   * - Noise read 6.05 uV at ff against 6 uV in the clean-clone run of 1fa1680 (6.13 uV from ``signoff sim`` on dff7849).
     - The noise bench holds DAC1 at code 4 and relied on trim code 36 to take back the unit left over. The trim DAC ran about 27 % high, so about 20 nA stayed on node 1, an open integrator in this bench, and node 1 sat 0.38 to 0.52 V off balance. The common-mode sense pair on the low output left its range, and the flicker noise of the reference-side common-mode tails reached the output differentially: 60 % of the output noise power at ff, from a ``.noise`` scratch deck with device contributions, not committed.
     - The trim DAC was rebuilt (next row), and the bench searches the trim code as the calibration does before ``.noise``, leaving node 1 within 5 mV. ``signoff sim ... noise`` read 3.47 uV at tt, 4.04 uV at ss and 3.47 uV at ff; the Gm1 loads give about 45 % of it. The 4 uV aim is met at tt and ff; larger loads, the next step at ss, move the common-mode pole and were not tried.
   * - The trim DAC's elements and reference were kit devices with ``m=``.
     - Copies made with ``m=`` share one mismatch draw with the spread of a single 2 um2 device, so element 6 did not average its 64 units and the step carried the reference's single draw. The element currents also ran near 2 nA against 1.58 nA, because the 0.35 V reference diode and the 0.9 V element drains differ in drain-induced barrier lowering. In a convert run at tt whose mismatch draws differed (``signoff sim`` with the extracted DAC before this change) one sample calibrated to 457 uV.
     - Separate instances of one 8/12 cell, cascoded sinks at the reference's drain voltage, and 0.24 uA from four bias units in series; a PMOS divider of the old 1 uA moved the step by -4 to +3.5 % over the corners, stacks of 2 and 4 devices carried 9 to 14 % more than 1/n, and 8/8 cells read a DNL of 0.53. The transfer bench ``trim_transfer`` reads a step of 129.9 to 135.5 uV, a span of at least +-8.25 mV and a DNL of at most 0.44 step, monotonic, at tt, ss and ff with two samples each (``signoff sim ... trim_transfer``).
   * - convert_gain read 6.84 and 7.23 % at ff in the clean-clone run of 1fa1680 (-6.50 and -6.69 % from ``signoff sim`` on dff7849).
     - Gm1 = 1/(nR + 2/gm) with the pair's body at VSS: Gm1 against the DAC1 unit fell 4.1 % from tt to ff and rose 2.6 % at ss (operating-point and ``.dc`` scratch decks without mismatch). The DAC1 unit also reads -1.1 % (ss) to +0.8 % (ff) against its reference, not analysed.
     - The pair's body on its source in its own p-well, 52 um degeneration, a 2/8 cascode bias diode that keeps 0.15 V across the pair at ff, and DAC1 at 0.96 of the input scale. Attempts with ``signoff sim ... convert``: the body tie alone read -5.00 and -5.62 % at ff; with DAC1 at 0.96 it read -3.32 % in sample 1.
   * - The stability bench read no margin for the planted CMFB swap at ss and ff.
     - The broken loop was closed at DC through a 1 GH inductor, so a loop that had turned positive had stable states at both rails; gmin and source stepping failed on a singular matrix at the sense node, and the transient operating point settled on a rail, where the loop gain is below unity at every frequency.
     - The bench finds the open loop's sense level by bisection (21 operating points over 0.5 to 1.3 V) where the outputs' common mode meets it, which is the closed loop's balance point, and holds each copy's closed loop and the broken node's differential there at DC. The swapped loop reads -122.4, -117.6 and -127.5 deg at tt, ss and ff; the clean margins read as before (``signoff sim ... stability`` of the bench and of a patched copy). A behavioural servo latched the same way. Node 1 now also carries the closed input switch, DAC1 in its pulse half and the trim DAC at code 64, which lowers the node-1 common-mode DC loop gain from 67.8 to 52.7 dB at tt through the trim DAC's sinks; the stability run takes 118 s instead of 3.6 s.
   * - The first drawn DAC array failed Magic's latch-up rules LU.2 and LU.3 at 397 and 203 places.
     - The unit stacks are 80 um (sink) and 40 um (source) of series 20 um gates, and the only taps were the rows at the supply ends, up to about 90 um from the far diffusion, where the kit asks for a tap within 15 um.
     - Tap squares in every gap between 20 um gates and in the cascode source gap, on tap columns between the unit groups, joined by local interconnect to the supply tap row; tap rows across the join and drain channels; taps beside the cascode-bias devices. The gaps grew from 0.5 to 0.7 um to hold them.
   * - Simulating Magic's extraction of the DAC made a whole-circuit clock about 1.5 times as costly (convert at tt, 702 s of CPU a run against 475 s on the schematic in the same session).
     - Magic extracts every finger of the thirty reference devices as its own device (230 devices where the schematic has 23), keeps the 28 shorted dummies, and adds 872 coupling capacitors. A dac_match run took 17.9 s, 13.0 s without the capacitors and 11.1 s with the fingers merged and the dummies dropped.
     - ``layout/merge_fingers.py`` merges the fingers, which the layout ties at every series node, into the schematic's ten-finger devices and drops the shorted dummies, keeping all of Magic's capacitance; both configurations sign off on that netlist through ``extracted``, and ``make`` writes it from ``signoff extract``.
   * - With the estimated wire loads a whole-circuit clock rose from 108 to 150 accepted time points (a 64-clock cut of the convert deck at tt run straight in ngspice), 1.31 s of CPU a clock on the tone bench.
     - The points are added in the same 1 to 3 ns after each clock edge, not in a longer window: the local truncation error is judged in charge, and the digital nets with a wire load carry three to four times the charge for the same edge. Removing groups of loads in the cut put 1279 of the added points on the clock and reset nets, 992 on the driver outputs and 262 on the comparator outputs. A clkbuf_8 clock buffer changed nothing; ``chgtol=1e-13`` halved the points but loosens the tolerance of node 1 too, so it was not taken.
     - The whole-circuit transients run at trtol 2: the same convert run at tt with the extracted DAC took 536 s of CPU against 667 s at trtol 1 under the same load, read the same figures within the decision noise (offset_after 450 against 457 uV, gain 1.33 against 1.56 %, loop_stable 3.41 against 3.38 LSB), and the latch-flip deck of the trtol 7 row, run with the wire loads on the schematic DAC, counted no flips at trtol 2 or 3.
   * - The comparator bench ``benches/comparator.sp`` read no figures at any corner, tt included.
     - Its threshold search took the SR latches' power-up state for a decision, and its 1 mV resolution test never saw the middle comparator toggle.
     - The bench is deleted. The model's comparator deck gives the thresholds and hysteresis from slow ramps both ways, the lag from triangles at the loop's slew, and a resolution time at 1 mV overdrive from a fit of decision delay against the logarithm of the overdrive, at every corner inside the model benches.
   * - The start-up bench read 238 to 277 us against 100 us (277 us at ss).
     - Every bias current settled within 11.2 us; the two integrator common modes settled last, at 257 and 260 us at tt, behind DAC1's source gate node, which settled at 264 us. That node holds the gates of every DAC1 source stack, about 30 pF, and only one unit sink (88 nA) pulled it down from the supply. DAC2's smaller gate node settled at 39 us. The times are from ``signoff sim`` of a scratch copy of the start-up deck that also reads the gate nodes, which is not committed.
     - The source reference is ten source legs fed by ten sink legs, as the sink reference is, so ten unit currents charge the node for about twice the gate load. The unit source became four 3.2/20 segments, the same W/L over the stack in 256 um2 instead of 400, because the kit's statistical models stop at L = 20 um and a drawn unit splits into two mirrored halves of two segments. ``startup`` now reads 64.2 us at tt, 71.3 us at ss and 58.1 us at ff (``signoff sim signoff/apatrim.toml startup`` at each corner), and a reference of four legs, with the earlier source of five 4/20 segments, read 108 us at tt and 119 us at ss. ``dac_sigma`` moved from 0.116 % to 0.180 % (40 samples at tt), against 0.3 %; the source reference adds 0.79 uA.
   * - The model's first loop-filter deck, with both DACs, the drivers and the comparators on the held nodes, took 155 s at tt, and its ``.dc`` sweeps read hundreds of uA in every block beyond 0.12 V on node 1 and 0.2 V on node 2.
     - The operating points of the latches and the extracted DAC1 needed gmin stepping at each point, and beyond those levels ngspice returned points that no block can carry, such as 18 uA through the open reset switches.
     - The loop-filter deck holds only Gm1, Gm2, Gm3, the trim DAC, the capacitors and the reset switches, over +-0.12 V on node 1 and +-0.3 V on node 2; the DACs' currents come from their own transient. It takes about 7 s. Its sweeps now reach +-0.2 V on node 1 and +-0.6 V on node 2, for the nodes' bends, with every block within its own currents.
   * - The model's comparator deck read decisions that came out wrong on some edges at up to 10 mV beyond the threshold, and with mismatch some comparators never changed over a +-12 mV ramp.
     - At ngspice's default trtol of 7 the StrongARM latches settle in their other state on some edges, as in the whole circuit before trtol was lowered; the deck has no bridge to set it to 1. Mismatch puts thresholds up to 26 mV off the ladder's ideal.
     - ``.options trtol=1`` in the deck, 16 clocks for the bias to settle, and ramps over +-40 mV in 1 mV steps, up and down. The comparator bench of that time got trtol 1 as well; it has since been folded into this deck.
   * - The model's SNDR at ss read 40.8 dB in sample 2 (``signoff sim ... model_sndr --corner ss``, trim at code 64).
     - Sample 2's Gm1 offset is -3.5 mV at the input, so the -1 dBFS tone with it reaches the DAC span and the loop overloads.
     - The model runs the calibration's search first (``model.calibrate``), as the circuit does after every reset: 56.1 and 53.5 dB in the same samples.
   * - model_agree read 0.70 % at ss and +8 mV, and 0.98 and 1.13 % at ff and 0 and +8 mV, with the model's parameters measured with both nodes held at the ladder's middle tap (``signoff sim ... agree``).
     - In the whole circuit node 1 sits at 0.817 V and node 2 at 0.832 V at ss (a scratch copy of the agree deck that saved the nodes, not committed), not at 0.9 V; at 0.817 V node 1's conductance reads 22.4 nS against 9.0 nS at 0.9 V, and the leak moves the DC reading.
     - The DAC pulse deck holds each node at zero difference with a floating source, so its common mode settles where the common-mode feedback puts it with every block's current (0.817 and 0.834 V at ss), and the other decks hold the nodes there: 0.28 % at ss and +8 mV and 0 % at ff and 0 mV.
   * - The model's SNDR at ss read 55.1 and 53.9 dB once the nodes sat at the loop's common mode and the comparators' hysteresis was in (commit 55ff38e).
     - The comparators' thresholds lay up to 26 mV (0.4 LSB) from the ladder's ideal in the mismatch samples, with 4 to 9 mV of hysteresis; the model put 6.8 and 9.8 uV of in-band error on them, against a 10 uV total for 56 dB. Most of the offset came from the preamplifier's 1/4 um lvt loads, whose gm was above the input pairs' and whose area was 4 um2.
     - The loads are 1/16 um (diode) and 0.75/16 um (cross-coupled), and the input pairs 1/20 um instead of 0.5/16 um: 56.7 and 55.9 dB with the loads alone, 56.4 and 56.2 dB with both (the model section). In the clean-clone run of 53ee7db loop_stable read 4.95 LSB at ff (4.90 before), convert_gain 3.66 % at ff, tone_sndr 58.6 dB, and offset_after at most 58.0 uV, which now meets the 60 uV stretch row.
   * - The whole-circuit tone after the logic's own calibration read 55.07 and 57.25 dB at ss and 57.11 and 59.75 dB at tt in samples 1 and 2 (``signoff sim signoff/apatrim.toml tone_calibrated --corner ss,tt`` on the tree of 10a6706, -1 dBFS at 1.25 kHz over 512 clocks, every decision right), with the third harmonic at -59.3 to -62.6 dBc and, in ss sample 1, the second at -57.9 dBc.
     - Gm1's output current bent with node 1. Its NMOS cascode's gate came from a replica stacked on a 2/8 um diode, which held the pair's drain near 0.72 V at every corner, and the common-mode feedback left node 1 at 0.82 to 0.85 V in the loop, 50 to 80 mV below its reference: the load replica's drain sat about 0.4 V from the loads', its resistor ratio left out the end resistance, and the tail mirrors had other finger widths than the reference. With node 1 at about 70 mV a side the cascode's drain came within 30 mV of its source. The loop filter deck, swept to +-0.2 V, read node 1's current 0.87 nA off its line over +-0.15 V at ss and 0.48 to 0.59 nA at tt, a cubic near -0.7 uA/V^3, where DAC1, Gm3 and the trim DAC stay within tens of pA of theirs. The model with that bend read the third harmonic at -55.3 to -67.5 dBc on the same records.
     - The cascode's replica stands on 150 um of res_high_po above a follower of the pair's source, the load replica has its own cascode and a 100.6 um resistor, the tails are 4 um fingers, and the degeneration is 50.9 um (Gm1 above). Node 1 sits at 0.867 to 0.895 V in the loop and its current lies 0.014 to 0.029 nA off its line at ss and tt and 0.056 and 0.097 nA at ff (``signoff sim signoff/apatrim.toml model_sndr`` at every corner, both samples, on the tree of 2836912; 0.010 to 0.022 and 0.038 and 0.067 nA in the clean-clone run of e1c7a45, whose node-1 sweep steps by 20 mV). The calibrated tone reads 61.97 and 61.22 dB at tt, with the third harmonic at -68.0 and -64.6 dBc, but 55.52 and 52.43 dB at ss, so its row still misses there (the calibrated tone section below).

Drawn DAC
---------

DAC1 is drawn by ``layout/dac.py`` (gdstk) into ``build/layout/dac.gds``; ``doc/dac_layout.png`` shows it. Every leg is split into two series halves, the sink's eight segments four and four and the source's four two and two. Row A holds a leg at column p and row B at column n - 1 - p, so every leg, the reference fingers among them, has its centroid at the array's centre and linear gradients cancel. The reference fingers are interleaved with the units and tied at every series node, so they are parallel devices. The units sit three sink columns and two source columns apart, which puts each unit's source and sink drains at the same x with the switch rows facing each other across the output, clock and tie rails. The dummy units take the outer unit places, shorted dummy columns close every row at both sides, each cascode gate has its own strap, and the 880 um bias resistor is four 220 um segments. The column ends have no dummy gates: every column ends the same way.

``signoff run signoff/dac.toml`` passes DRC (the kit's KLayout deck and Magic's full rules), LVS (206 devices and 36 ports), extraction (3846 fF of wiring) and the planted fault (one unit's cascode gate strap left out, caught by LVS). The array is 39045 um2 (135 x 289 um). dac_sigma reads 0.184 % over 40 samples at tt on the extracted array in the clean-clone run of commit 4da9854. The whole-circuit benches simulate the extraction with the fingers merged (see the failures above), and the wire loads inside DAC1's array are left out of the top level's estimate.

Wire loads
----------

The top level carries one estimated capacitance to VSS on every net between blocks, from a floorplan estimate, not from a layout. The die is taken as 500 x 450 um, with each block about twice its cells' device area plus its MIM capacitors, and DAC1 as its drawn array. The wires are metal 2: the kit's Magic technology file gives metal 2 to substrate 17.5 aF/um2 of area and 37.76 aF/um of perimeter, 82.5 aF/um for a 0.4 um wire, and 0.1 fF/um is taken to allow for crossings over metal 1 and for neighbours. The wiring inside DAC1's drawn array comes from its extraction and is not added; the total added is 1.57 pF over 87 nets.

.. list-table::
   :header-rows: 1

   * - Block
     - Lower-left corner (um)
     - Size (um)
   * - Input switch
     - 5, 385
     - 15 x 15
   * - Gm1 with its common-mode capacitors
     - 25, 320
     - 120 x 125
   * - C1
     - 150, 353
     - 185 x 92
   * - Gm3
     - 340, 395
     - 50 x 50
   * - Gm2
     - 395, 350
     - 95 x 95
   * - C2
     - 390, 293
     - 105 x 52
   * - Trim DAC
     - 25, 215
     - 95 x 95
   * - DAC1
     - 150, 145
     - 200 x 200 (drawn: 135 x 289)
   * - Comparators, a column of seven
     - 360, 145
     - 30 x 140
   * - Drivers
     - 400, 150
     - 40 x 40
   * - DAC2
     - 420, 215
     - 60 x 60
   * - Ladder
     - 400, 80
     - 60 x 50
   * - Bias
     - 25, 60
     - 80 x 75
   * - Calibration logic and kit buffers
     - 160, 40
     - 120 x 90
   * - Clock and reset buffers
     - 300, 20
     - 30 x 20

.. list-table::
   :header-rows: 1

   * - Net
     - Route
     - Length outside DAC1
     - Load
   * - INP, INN; GP, GN
     - pins to the input switch; switch to Gm1
     - 20 um; 30 um
     - 2 fF; 3 fF
   * - X1P, X1N (node 1)
     - Gm1, C1, Gm3, Gm2, trim DAC, DAC1's edge
     - 340 um
     - 34 fF
   * - X2P, X2N (node 2)
     - Gm2, C2, Gm3, comparator column, DAC2
     - 250 um
     - 25 fF
   * - TAP1 to TAP3, TAP5 to TAP7; TAP4
     - ladder up the comparator column; TAP4 also to Gm1, Gm2 and both DACs' dump
     - 180 um; 830 um
     - 18 fF; 83 fF
   * - T0 to T6; TB0 to TB6
     - comparators to drivers and logic; comparators to drivers
     - 280 um; 60 um
     - 28 fF; 6 fF
   * - P, PB, N, NB 0 to 6; CK, CKB
     - drivers to DAC1's edge and DAC2
     - 100 um
     - 10 fF
   * - CLK; CLKI; CLKS
     - pin to clock buffers; buffer to comparators and drivers; inverter to logic
     - 20 um; 355 um; 50 um
     - 2 fF; 36 fF; 5 fF
   * - RST_N; RESET, RESET_B
     - pin to reset buffers and logic; buffers to both integrators' switches
     - 40 um; 550 um
     - 4 fF; 55 fF
   * - SHORT, SHORT_B; S0 to S6
     - logic to input switch; logic to trim DAC
     - 430 um; 205 um
     - 43 fF; 20 fF
   * - CODE2 to CODE0, CAL_DONE
     - logic to pins
     - 40 um
     - 4 fF
   * - REFP, REFN
     - pins to bias and ladder
     - 505 um
     - 50 fF
   * - IGM1, IGM2, IGM3
     - bias to Gm1, Gm2, Gm3
     - 205, 505, 495 um
     - 20, 50, 50 fF
   * - IDAC1, IDAC2, ITRIM, VBN
     - bias to DAC1's edge, DAC2, trim DAC, comparator column
     - 60, 400, 80, 405 um
     - 6, 40, 8, 40 fF

The start-up, noise and stability benches build their own top level and carry no wire loads (listed). With the loads, ``signoff sim`` of the convert bench at tt (schematic DAC, trtol 1) read offset_after 3.4 and 40.9 uV, convert_gain 1.56 and 2.48 %, loop_stable 3.59 and 3.83 LSB, and the tone bench 59.1 dB and 154.5 uW, against 10.2 and 40.9 uV, 1.56 and 2.44 %, 3.53 and 3.79 LSB without them.
   * - The model's DAC element steps read +0.56 % for elements 1 and 2 and -0.22 % for the others at ff, and -0.26 % for elements 1 and 2 at ss, in both DACs and without mismatch; the DAC term led the model's SNDR budget at tt and ff, and the model read 54.2 and 55.4 dB at ff.
     - The DAC pulse bench's charge of each clock was resampled on a uniform grid of about 2 ns, which caught or missed the sub-nanosecond switching spikes at the pulse edges by where the solver's points fell; it also put every code's charge about 0.3 % high at ff. A 2 ns maximum step on the same deck read the seven elements equal within 0.001 %.
     - The charge is integrated over the waveform's own points (``charge`` in ``apatrim/blocks.py``). The deck then applies 24 codes a clock at a time as the loop does: their charges match the bit-alone sums within 0.16 % of a step and do not depend on the code before within 0.0013 %. The model at ff with two samples read 62.30 and 61.72 dB before its comparator lag went in (``signoff sim ... model_sndr --corner ff``).
   * - model_agree still read 0.84 % at ff and +8 mV after the node common modes and the comparator change.
     - The comparators' preamplifiers lag node 2 by 0.88 to 1.08 us, measured on triangles at 30 mV/us at ff, and node 2 slews during the DAC2 pulse, so the transistor quantiser decides on node 2 as it was about 1 us before; the model decided at the instant.
     - The model carries the mean lag as a first-order state ahead of its quantiser: 0.5625 % at ff and +8 mV with the lag alone, and 0.42 % with the lag and the DAC charge fix (``signoff sim ... agree --corner ff --at vin_mv=8``).
   * - Gm3 raised 10 % (output mirrors 1:72.5) to put the NTF zeros at 2.31 kHz read loop_stable 5.25 LSB at ff in convert's first sample (``signoff sim ... convert --corner ff``), against its 5 LSB.
     - Raising Gm3 raises the resonator's frequency, and the fast corner's loop already ran at 4.95 LSB; the plan's estimate of the peak (4.01 LSB) did not hold on the transistors.
     - Gm3 is back at 1:80 and the zeros stay where they are (listed); they wait for a trim of C1 and C2.
   * - The Gm2 cascode sits in triode with node 2 at 1.2 V at 1.62 V (about 0.03 V across it at ss), because the PMOS cascode gates of Gm1 and Gm2 come from a 1.4/20 um LVT diode near 1.25 V below VDD.
     - A 1.4/5 um diode in Gm2 and 1.4/10 um in Gm1 (0.85 and 1.0 V of source-gate voltage at tt) put every load and cascode at or just above its saturation voltage at ss, ff_lowv and tt, with node 2 at +-0.6 V and node 1 at +-0.24 V (scratch operating points). With them the whole-circuit tone at ss read 46.65 dB at trtol 2 and 53.74 dB at trtol 1, each with one comparator whose SR latch turned on a falling clock edge (``latch_flips`` 1), against 56.67 dB and no flip with the 1.4/20 um diodes, all four from ``signoff sim signoff/apatrim.toml tone --corner ss`` on otherwise the same tree. The model on the same records read 59.14 dB with the smaller diodes and 56.38 dB with the old ones. Node 2's leak at ss had risen from 1.7 to 11.2 nS and the common-mode DC gains had fallen (cmfb2 from 75.8 to 41.3 dB at ss). The latches turned through the comparator's own fault (the latch-flip row below). With that mended (commit 33e2a12) the same diodes read tone sndr 49.47 dB at ss with no latch flip and 123.1 uW, from the tone bench's composed deck at ss run straight in ngspice, since ``signoff sim signoff/apatrim.toml tone --corner ss`` ended it at the deck's 900 s limit (it took 1691 s of CPU); ``stability`` read pm_cmfb1 68.8 and 57.2 deg, pm_cmfb2 72.0 and 60.2 deg and cmfb2_dc_db 41.3 and 51.7 dB at ss and ff, and ``gm1_lin`` read 24.97 uS and 0.0080 % at tt. The loss of SNDR with the smaller diodes therefore has another cause, not found; the fall of the common-mode DC gains and the rise of node 2's leak are the leads.
     - Not mended: the diodes are back at 1.4/20 um, also after the latch was mended, and the headroom at 1.62 V is listed in ``signoff/pending``. The convert run at ff_lowv with the smaller diodes is in the crossing runs below.
   * - The kit's pw2dn junction inside Gm1 drew tens of microamperes at the pair's sources: with 1620 um2 and 170 um a half the pair carried 31.9 uA a side against 16 uA and gm1_lin read 40.26 uS against 24.97 uS at tt, and with 1340 um2 and 151 um a scratch operating point read 130.8 uA a side and gm1_lin's deck 146.5 uS.
     - The combined library's card takes its area in um2 (ngspice's capacitance for 1340 um2 at 1.32 V of reverse bias, 0.386 pF, is the card's with the area in um2), but its rs of 900e-12 is scaled as if the area were in m2, so the series resistance is 0.67 pohm, 1.5e12 S to the diode's internal node. Eliminating that node in double precision leaves the anode's current sum wrong by about that conductance times the last digit of the node voltage, some 1e-4 A. Alone on a node fed 10 uA into 100 kohm, the junction moved the node from 1.0 to 0.041 V while it reported 1.8 pA through itself; the error fell with the conductance (49 mV at 13.4 um2, 7 uV at 0.0013 um2) and did not change with gmin at 1e-15 or bypass at 0; KLU reported a singular matrix at the internal node and failed the operating point. The default solver gives no warning but one on the card's zero IKR. The terminal order, anode on the p-well, and the units were right.
     - Each junction is the kit's ``sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor`` card, read in place from the kit's ngspice library through the configuration's includes, inside a subcircuit of the combined library's form whose two junction multipliers give the combined card's junction at tt: alone at 27 C it reads the same current and capacitance as the combined card to ten digits at tt, and at ss and ff when the multipliers follow the combined library's corner parameter, which is not kept because it redraws the mismatch samples. Gm1's pair carries 15.96 uA a side at tt again, and gm1_lin reads 24.974 uS (the Gm1 text above has the other figures).
   * - The latch-flip count read 1 in convert at ss, sample 2 (clean-clone run of 610dc1a), and 1 in the tone bench at ss with the smaller cascode diodes, at trtol 2 and at trtol 1.
     - Each time one comparator's SR latch turned on the falling clock edge, after it had held its decision for the rest of the high half clock, so the DAC pulse carried a code one level from the one decided. The StrongARM's input pair was a standard-threshold device with its gates at the preamplifier's output common mode, 0.64 V at ss and 0 C, which is about its threshold: the latch took 10 to 44 ns to regenerate (resolution_ns 12.5 and 11.6 in model_sndr at ss), after the clock edge, where the time step has grown to several ns. Trapezoidal integration with a step longer than the regeneration time constant turns the sign of the latch's difference from one step to the next, so the outcome followed the step sequence: in a scratch deck of seven comparators at ss without mismatch (not committed), one held at +200 uV decided high on 47 clocks and low on the next 24. With steps that long the latch can also be carried at its balance point, both outputs near 0.78 V at ss, for microseconds, and the SR latch's NAND gates, whose threshold lay near 0.75 V, read both outputs as low; the precharge edge, taken again in small steps, then settled the latch, and the SR latch with it.
     - The StrongARM's input pair is LVT at the same size, so the latch resolves in about 2 ns (resolution_ns 2.3 and 2.1 at ss), inside the small steps of the clock edge. Each NAND input of the SR latch is an LVT NMOS against a 0.42/1 um PMOS, which puts its threshold near 0.6 V at ss, tt and ff (0.55 to 0.6 V in a scratch sweep), below the latch's balance point, so a latch left between the rails sets nothing and the code held stays. The device count is unchanged. Low-threshold inverters before a NOR SR latch, tried first, removed the SR latch's state-dependent load on the latch outputs, which had broken the tie between them: the latch then stayed at its balance point on 6 to 11 of 71 edges within 2 uV of the threshold in the scratch deck, and the precharge edge turned the SR latch. ``signoff sim signoff/apatrim.toml convert --corner ss --samples 2`` now reads latch_flips 0 in both samples. The composed deck of sample 2 with ``set xtrtol=3``, run straight in ngspice, also read latch_flips 0 (offset_after 64.77 uV, convert_gain 2.46 %, loop_stable 3.27 LSB, against 64.77 uV, 2.39 % and 3.08 LSB at trtol 2). The tone bench's composed deck at ss, run straight in ngspice (the bench's 900 s limit ended it under load; 1630 s of CPU), read sndr 56.04 dB and no latch flip, against 56.67 dB with the old latch. Against the same model_sndr run at ss on the tree before (samples 1 and 2), the thresholds moved by up to 7 mV (threshold2 68.5 to 61.5 mV in sample 2, threshold5 -129 to -122 mV and threshold6 -188.5 to -195 mV in sample 1), hysteresis_mv went from 0.87 to 1.37 mV in sample 1 and stayed at 1.36 mV in sample 2, lag_ns from 1060 and 1118 to 1086 and 1151 ns, and sndr from 56.17 and 57.49 to 56.45 and 57.42 dB.
   * - startup read 300.0 us at ss in the clean-clone run of 610dc1a, once the bench carried the top level's wire loads (66.8 us at tt, 60.5 us at ff).
     - DAC2's supply current alternated between 998.3 and 1013.2 nA from one time point to the next to the end of the run, trapezoidal integration ringing on the capacitive bias nodes, so the measure's last crossing of 1 % from the final value fell on the last points. A 1 ms copy of the deck showed the current itself within 0.25 % from 50 us on.
     - The start-up deck integrates with ``method=gear``, as the DAC pulse and dac_match decks do: 66.8, 74.3 and 60.5 us at tt, ss and ff (``signoff sim signoff/apatrim.toml startup``, nominal).
   * - The planted Gm1 degeneration fault did not run in the clean-clone run of ad59696: its patch no longer applied to ``cells/gm1.spice``.
     - The p-well junction lines went in beside the degeneration resistors, and the patch's context still held the lines before them.
     - The patch has its new context and the same change. A later ``signoff run signoff/apatrim.toml --only faults`` applied it, and the fault's model_sndr runs at ss read 9.51 and 9.52 dB; that run was stopped before its clean-design runs finished, so it gave no verdict. In the clean-clone run of eaaa176 it ran and was caught by sndr, 9.51 dB at ss.
   * - sndr_ff read 55.64 dB in sample 1 and 56.90 dB in sample 2 in the clean-clone run of ad59696, after the comparators' latch change, against 56.96 and 57.27 dB in the run of 610dc1a.
     - The model's budget at ff, sample 1, put 7.15 uV on the comparators (59.58 dB with quantisation alone, 56.22 dB with the comparators' thresholds and hysteresis). Each NAND of the SR latch had its LVT input device on top of its stack, so through the precharge that device's channel sat at Q's level, and its load on SN or SP followed the last decision. The model's comparator deck, run on its own at ff (scratch, both samples, the node common mode at 0.9 V), read 3.4 to 4.4 mV of hysteresis on every comparator, and 0.86 to 1.37 mV at ss.
     - Each NAND's LVT input is now at the bottom of its stack and the feedback device on top: the same devices in the same order, so the mismatch draws do not move, and the input's channel sits at ground through every precharge in either state. The same deck read no hysteresis at ff in either sample and at most 0.36 mV at ss, with every threshold within 0.5 mV of the tree before where both were run at the same common mode (ff samples 1 and 2 at 0.9 V, ss sample 2 at the loop's 0.837 V), and the same resolution time (0.21 to 0.23 ns at ff, 1.85 to 2.45 ns at ss). Three attempts came before it: low-threshold inverters before a NOR latch, which read 0.38 mV of hysteresis at ff in the same scratch deck but is the form on which the latch was found left at its balance point (the latch-flip row above), and was not run further; the same inverters gated by the clock, which in ``signoff sim signoff/apatrim.toml model_sndr`` with two samples read 56.72 and 59.14 dB at ff but 56.48 and 55.78 dB at ss, because the ten devices it adds to each comparator redraw every later mismatch sample and put comparator 6 23 mV from its level in sample 2 (that run's model with the old comparators' thresholds and hysteresis, read from the scratch deck at a common mode of 0.9 V, gave 57.28 dB, and with the old thresholds and the new hysteresis 57.78 dB); and that with 1.25/20 um tails (next row), which read 55.42 dB at ss in sample 2 in the same bench. With the landed latch, model_sndr reads 60.96 and 61.00 dB at tt, 57.12 and 57.53 dB at ss and 58.55 and 57.27 dB at ff (``signoff sim signoff/apatrim.toml model_sndr --corner tt,ss,ff --samples 2``), against 60.63 and 60.89, 56.65 and 57.25, and 55.64 and 56.90 dB in the clean-clone run of ad59696, and its budget puts at most 2.72 uV on the comparators at ss and 2.30 uV at ff.
   * - With the clock-gated latch, comparator 6 read -210.5 mV at ss in sample 2, 23 mV from its level, with no other threshold more than 12 mV off.
     - At the outer thresholds both pairs of the difference-difference preamplifier are switched through, 187.5 mV on each against a linear range of roughly 70 mV, so the threshold falls where the off devices' residual currents balance, and the ratio of the two tail currents moves it several times over. Node 2's common mode is 0.837 V at ss (the DAC pulse deck), against the taps' 0.9 V, so the input pair's tail has about 60 mV less drain voltage than the reference pair's.
     - Not taken. In the model's comparator deck at ss, sample 2 (scratch), the tails and their bias diode at 1.25/20 um moved comparator 6 from -207.5 to -202 mV at a common mode of 0.9 V, but in the loop's common mode the longer tails' higher saturation voltage spread the outer thresholds outward by 4 to 13 mV; 8/8 um tails moved it to -205.5 mV at the loop's common mode. Three other scratch variants were not taken either: input pairs at 0.5/40 um for a wider range did not run, since the kit's LVT models have no bin at L = 40 um; tails at twice the current lowered the preamplifier's output common mode and took the latch's resolution time from about 2 to 37 to 53 ns at ss; and input pairs at 0.42/20 um put the input pair's tail near triode (5.97 to 4.71 uA for the seven comparators). The outer comparators' spread comes from the preamplifier's range and the two common modes, and stays as it is.
   * - A single comparator on a slow ramp in a scratch deck with the whole-circuit decks' tolerances (``.options trtol=3``, a 1 us largest step, ff sample 1) decided wrongly on edges up to 17 mV from its threshold, and alternated between +8 and +12 mV.
     - The default charge tolerance of 1e-14 C is about a volt on the latch's 10 fF nodes, so the truncation-error check does not see the regeneration, and the step taken across the clock edge can decide the latch. At trtol 1, as the model's comparator deck runs, or at trtol 3 with ``chgtol=1e-15``, the same deck read one clean crossing.
     - The whole-circuit decks stay at trtol 3 and the default charge tolerance, and every bench now counts each decision against its own preamplifier output (whole-circuit decks below), which reads 0 in every run on the present tree; the row is no longer listed. In the profile's 100-clock cut of the convert deck at tt (below), no decision with node 2 more than 15 mV from a nominal threshold was wrong at trtol 3 (judged on node 2 through a 1 us lag), but two codes out of thermometer order appeared in the same cut at trtol 2 and at trtol 3 with ``chgtol=1e-15``, and the latter costs 37 % more CPU (475 against 348 s). The tone bench at ff, on the tree with the clock-gated latch (``signoff sim signoff/apatrim.toml tone --corner ff``), read 58.16 dB on the transistors against 60.16 dB for the model on the same record, the same sign and size of gap as at tt (60.0 against 61.9 dB in the clean-clone run of ad59696). The composed deck of that run with ``chgtol=1e-15`` added, run straight in ngspice (2892 s of CPU, on a host about three times slower than on the day of the profile below), read 61.66 dB with the same mean code and no latch flip, 3.5 dB above the same deck at the default charge tolerance. On the landed tree the tone bench at ff read 65.93 dB on the transistors and 58.28 dB for the model; a 512-clock record spreads by about 2 dB with a 20 uV change of input, and this one by more, so these two runs say that the decks' tolerance costs the transistor tone about 3.5 dB at ff, and not how well the model follows the transistors there.
   * - dac_match's ``source_pct`` read +1.02 % at ss, -0.02 % at tt and -0.93 % at ff (DAC1 extracted, no mismatch), the source units above the sinks at ss, where the review had put them below on the copy's cascode.
     - Each reference device was one device of ten fingers (W = 15 um, nf = 10, and so on). The kit's model takes its bin from one finger's width, but its wrapper scales the corner's threshold shift by the total width, so at ss and ff the references moved less than the single-finger units: in operating points at ss DAC1's sinks carried 1.63 % less than their reference and its sources 0.45 % less than theirs, +1.30 and +0.37 % at ff, within 0.01 % at tt. In DAC2 the shift moves the sinks and the copy alike, a gain error of -3.5 % at ss and +3.0 % at ff; DAC2's source error is its copy's headroom, three devices with 0.305 V against the reference's 0.387 V at ss, 1.06 % low.
     - Not mended. References written as ten unit devices (the kit's ``m=10`` with ``mult=10``, the extraction's fingers merged the same way) and a follower that lifts DAC2's copy drain to 0.94 V read -0.18, -0.02 and -0.01 % at ss, tt and ff (``signoff sim signoff/apatrim.toml dac_match --samples 0``), and ``signoff run signoff/dac.toml`` passed with dac_sigma 0.184 %. They also took DAC2's gain at ff 3 % down, where the loop had run with it 3 % up, and ``signoff sim signoff/apatrim.toml convert --corner ff`` then read loop_stable 5.15 and 4.78 LSB in its two samples against the locked 5 LSB (gain 2.90 %, no latch flips, with the comparators before their latch change and trtol 2). The change was taken back; it waits for a loop with margin at ff. Listed in ``signoff/pending``.

Model
-----

The model (``apatrim/model.py``) is the loop in differential quantities: node 1 and node 2 with their measured capacitances, each node's own current as a conductance and a bend (the terms of a fifth-order fit above the line, node 1 within +-0.2 V and node 2 within +-0.6 V, held beyond), Gm1 as a fifth-order polynomial of its measured curve over +-15.5 mV, Gm2 and Gm3 as lines with offsets, the trim DAC's current at its code, the pulse charge of each DAC1 and DAC2 element in each state with one pulse width and centre, each comparator's threshold and hysteresis, the comparators' mean lag as a first-order state between node 2 and the quantiser, and the front end's input noise as a white floor and a flicker corner fitted to the noise bench's density. Between the sampling instant, the end of the last pulse and the start of the next one the linear part is advanced by matrix exponentials, with the tone's harmonics through Gm1's polynomial as oscillator states, so only the noise is held over each half clock. With a bend each of those intervals is cut into steps of at most an eighth of a clock, each taken by Heun's rule with the bends held over the step; ``tests/test_model.py`` holds it to an ODE solver's run within about a seventh of a percent of what the bend moves. The model_sndr bench runs the calibration search on the model before the tone, as the logic does on the circuit; the agree bench holds the trim at code 64 as the override pins do.

The parameters come from four decks that each model bench runs in its own folder, with the corner's models and the sample's mismatch, through ``apatrim/blocks.py``: ``benches/model/dac_pulse.sp`` (DAC1, DAC2 and the drivers over 21 clocks, every element alone, with Gm1, Gm2, Gm3, C1, C2 and the trim DAC on the nodes and each node held at zero difference by a floating source), ``benches/model/loop_filter.sp`` (``.dc`` sweeps of Gm1's input, of node 1 over +-0.2 V and node 2 over +-0.6 V, and of the trim code, and the nodes' admittance at 10 kHz), ``benches/model/comparators.sp`` (the seven comparators on slow ramps up and down across their thresholds, then on triangles at 30 mV/us whose peaks and troughs step through each threshold at the rising edges, for the lag and the decision delay) and ``benches/noise.sp``. The last three hold the nodes at the common mode that the first finds. The DAC1 array is its extraction, and every deck carries the top level's estimated wire loads on the nets it builds. The DAC pulse deck also applies 24 codes a clock at a time, as the loop does, and checks their charge against the bit-alone steps (``dac1_code_pct``, ``dac2_code_pct``, ``dac1_history_pct``).

The sndr row (at least 56 dB at ss, both samples) took these runs of ``signoff sim signoff/apatrim.toml model_sndr --corner ss``, each with two mismatch samples; the model's parameters come from the schematic with DAC1 extracted.

.. list-table::
   :header-rows: 1

   * - Run
     - Sample 1
     - Sample 2
   * - the model with the trim at code 64
     - 57.1 dB
     - 40.8 dB
   * - the model running the calibration's search first
     - 56.1 dB
     - 53.5 dB
   * - the nodes held at the loop's common mode, and the comparators' hysteresis (commit 55ff38e)
     - 55.1 dB
     - 53.9 dB
   * - attempt 1: the comparator preamplifier's loads at L = 16 um (a scratch copy)
     - 56.7 dB
     - 55.9 dB
   * - attempt 2: the loads at L = 16 um and the input pairs at 1/20 um (commit 3dc7403)
     - 56.4 dB
     - 56.2 dB
   * - the SR latch's NAND inputs at the bottom of their stacks (clean-clone run of eaaa176)
     - 57.1 dB
     - 57.5 dB
   * - Gm1's cascode held saturated, which redraws the samples, and the nodes' bends in the model (clean-clone run of e1c7a45)
     - 56.2 dB
     - 57.6 dB

In the third run the model put 6.8 and 9.8 uV of the 11.1 and 12.7 uV of noise and distortion on the comparators, whose thresholds lay up to 26 mV (0.4 LSB) off the ladder's ideal with 4 to 4.5 mV of hysteresis at ss (7 to 9 mV at tt). 56 dB is 10.0 uV for the -1 dBFS tone, and quantisation and noise alone take 8.5 and 8.7 uV of it at ss, where the RC product is 1.27 and the NTF zeros sit near 1.8 kHz. The preamplifier's diode and cross-coupled loads were the largest share of the offset: at L = 16 um their gm and their threshold spread both halve. With the input pairs grown as well the thresholds lie within 8.5 mV with 2 mV of hysteresis, and the row is met with 0.2 dB to spare in sample 2. The plan's C1 and C2 trim, which takes out the RC spread, is the step that would give margin.

The clean-clone runs of ``.ci/run`` on commits 53ee7db and ffbc99b read the same 56.42 and 56.22 dB. Its agree bench read at most 0.42 % at tt (-8 mV), 0.14 % at ss (+8 mV), 0.28 and 0.14 % at ff for -8 and 0 mV (0.14 % at -8 mV in the run of ffbc99b, whose comparator ramps were shorter), and 0.84 % at ff and +8 mV, where the transistors read a mean code of 5.637 and the model 5.613. That miss is on ``signoff/pending`` with its runs: the model's gain at ff is 0.6 % below the transistors', and the node-1 charge balance of a scratch copy of that deck, which saved the nodes (not committed), leaves 1.3 nA between Gm1's measured current and DAC1's measured charge once the transistors' own mean node voltages are put in. A copy of the DAC pulse deck with 75 mV on node 1 moved DAC1's charge by under 0.2 nA, Gm3 is linear to 0.5 V on node 2, and the same deck without device bypass read the same codes; in the transistor loop node 2 is 20 mV lower at the sampling edges than in the model, and if its mean moved as much the Gm3 term would move by about 0.6 nA.

Whole-circuit decks
-------------------

The convert, tone, calibrated tone and agree decks clock the circuit from a PWL source that ``python3 -m apatrim.clock`` writes into ``benches/clock.spice`` for 2200 clocks, with every corner of every edge listed: a PULSE source loses the breakpoint at the end of some rises, and the solver then stepped over the 2 ns edge (tool notes). CLK carries 20 fF for 200 um of route from the chip's clock buffer, because the bare pin swung less charge than the solver's charge tolerance and at ss the solver stepped over its falling edges. The decks run at trtol 3, KLU and device bypass, with a 1 us largest step.

Each of these decks saves every comparator's bit, its preamplifier outputs OP and ON and the drivers' pulse bits, and its bench counts, at every rising clock edge from the reset release on, the bits read 0.45 of a period after the edge that OP - ON at the edge contradicts by more than 70 mV, the codes that are no thermometer code, the edges at which a pulse bit at three quarters of a period differs from its decided bit or lies between a quarter and three quarters of VDD, and the clock transitions crossed without a time point between 10 and 90 % of VDD (``decision_errors`` and its four parts). The margin is about seven times the StrongARM latch's own offset: the latch alone, its inputs on a slow differential ramp about the preamplifier's 0.64 V common mode, switched at 8.7, 8.9 and 10.4 mV sigma at tt, ss and ff over 20 mismatch samples each, at most 25.5 mV (a scratch deck with the bench clock and trtol 1, not committed). On the records of the calibrated tone at ss and tt and of convert at every corner on the tree of 2836912, both samples, no bit went against its preamplifier by more than 13.7 mV (read from the saved waveforms by a scratch script, not committed). A bench's figures count only where its count reads 0, and it read 0 in every whole-circuit run on the trees of 2836912 and later that these notes name.

The convert deck releases the reset once and reads the offset before calibration from the search's first window, which holds the trim at code 64 with the input shorted; its bench checks that the logic kept the top trim bit as that window's sum says. The agree and tone decks settle for 16 clocks after the release before their records.

Tests
-----

Every Python package is pinned to an exact version in ``requirements.txt``, and ``make test`` runs the tests three times: with numpy's own choice of vector unit, with its AVX-512 paths switched off and with its AVX2 paths switched off too (``NPY_DISABLE_CPU_FEATURES``), because a delta-sigma loop turns a difference in the last digit into another code path. In the clean-clone run of e1c7a45 all 118 tests passed in each of the three; that host has AVX2 and no AVX-512, so its first two ran the same code. The tests hold what the code guarantees, not equal SNDR figures from two separately simulated loops.

Calibrated tone
---------------

The calibrated tone bench (``benches/tone_calibrated.sp``, ``apatrim/tone_calibrated.py``) releases the reset with the bridge at balance, lets the logic search the trim, and 252 clocks after the release starts a -1 dBFS tone at 1.25 kHz, bin 5 of the 512-clock record that begins 8 clocks later, so that the second and third harmonics fall in the band at 2.5 and 3.75 kHz. It reads the SNDR and each harmonic from the same Hann-windowed spectrum, the trim code held through the record, node 1's largest difference and the decision count, and runs the model on the same record after the model's own calibration. The block decks draw a mismatch sample in their own device order, so the model's sample 1 is another draw from the same statistics as the whole circuit's sample 1 (the two calibrate to different codes); its figures compare with the transistors' as another part of the same spread. ``tone_sndr_calibrated`` holds the transistors' SNDR to 56 dB at ss and tt with two samples, and ``decisions_tone_calibrated`` the count to 0. The tone has no device noise.

The runs, each ``signoff sim signoff/apatrim.toml tone_calibrated --corner ss,tt`` with two samples or, where a setting or a tone was changed, the composed deck of that run changed and run straight in ngspice; the model is on the same record after its own calibration:

.. list-table::
   :header-rows: 1

   * - Tree and setting
     - ss, samples 1 and 2
     - tt, samples 1 and 2
     - Third harmonic
     - Model
   * - 10a6706, Gm1 before its change
     - 55.07, 57.25 dB
     - 57.11, 59.75 dB
     - -62.6, -59.3; -61.5, -61.4 dBc
     - 58.65, 52.96; 61.01, 65.01 dB (with the bend)
   * - 2836912, Gm1's cascode held saturated (attempt 1)
     - 55.52, 52.43 dB
     - 61.97, 61.22 dB
     - -60.5, -55.0; -68.0, -64.6 dBc
     - 56.23, 56.92; 62.56, 65.44 dB
   * - the same deck at gear and trtol 1 (attempt 2)
     - 53.04, 52.71 dB
     - not run
     - -56.0, -54.3 dBc
     -
   * - Gm3 at 1:72.5, a scratch tree (attempt 3)
     - 49.52, 57.01 dB
     - not run
     - -51.2, -58.8 dBc
     - 57.58, 56.75 dB
   * - the deck of attempt 1 with the tone at 750 Hz (bin 3)
     - 51.07, 52.64 dB
     - not run
     - -63.0, -71.5 dBc
     -

Every record read a decision count of 0, and the gear records took 180,000 time points against 83,000. At 1.25 kHz the third harmonic lies at 3.75 kHz, where the slow corner's quantisation noise is highest, so at ss its figure reads mostly noise: with the tone at 750 Hz it falls to -63.0 and -71.5 dBc, and the SNDR stays at 51.1 and 52.6 dB, with the noise from 3.25 to 4 kHz at -56 to -64 dBc a bin. Node 1's bend is no longer what limits the slow corner.

The slow corner's miss is the loop's own quantisation noise with the NTF zeros at 1.71 kHz, and more noise at the band edge in the transistors than in the model. The model with the parameters of attempt 1, on this record over 24 input offsets of 0 to 46 uV, reads 55.57 dB with a spread of 2.47 dB in sample 1 and 56.98 with 2.69 dB in sample 2 (12 and 5 of the 24 records under 56 dB), against 60.89 and 62.16 dB at tt (none under 56 dB); over 8192 clocks it reads 56.38 and 58.43 dB at ss. The six transistor records at ss of attempts 1 to 3 average 53.4 dB, about 2.5 dB under the model, and the excess lies from 2.75 to 4 kHz. Gm3 raised by 10 % or 20 % moves the model's mean by under 0.5 dB. Scratch runs of the DAC pulse deck with node 2 held at +-0.3 V and node 1 at +-0.12 V moved DAC2's pulse current by 0.34 nA and DAC1's by 0.15 nA, linear, and with node 2's bend in the model as well its budget over 16384 clocks puts nothing on the nodes' bends at ss, so neither the DACs nor Gm2 explain the excess. The row is listed with these attempts; the trim of C1 and C2, which takes out the RC spread, is the step that would give the slow corner margin.

Calibration logic
-----------------

The calibration testbench (``benches/logic``) runs the logic in Icarus around a bit-true loop: the plan's loop in discrete time, whose code is exactly u z^-1 + (1 - 2cos(theta) z^-1 + z^-2) e, with a 3-bit flash, a +-12.6 mV span, a trim of 126 uV a code with an optional DNL at the carry from 63 to 64, the input switch, and a 30 uV rms seeded dither a sample. The triangular sum then reads 10.3 uV rms. Over 49 cases and 466 checks the largest residual is 69.8 uV without DNL and 94.5 uV with 0.5 step of DNL at the carry; the review's cases end at 28.0 uV (-2051 uV, code 47) and 8.0 uV (+102.5 uV with 0.5 step of DNL, code 64). The sum is always even, so the threshold falls at 9 counts (59.6 uV) rather than 9.5. Calibration ends 248 edges of the logic's clock after RST_N rises: the release synchroniser adds two to the planned 246, and the convert bench counts 247 rising edges of CLK because RST_N rises while CLK is high. On a scratch copy of the logic that decides on the sign of the sum alone (not committed), the testbench reads 197.0 uV at +102.5 uV with 0.5 step of DNL and 29 failed checks, as the review found. TRIM_OVR is not synchronised: it is meant to change only while RST_N is low, as the datasheet says. The logic's OpenROAD flow on sky130hd at 128 kHz closes with no routing or antenna violation, 1934 ns of setup slack (ss, -40 C, 1.60 V) and 0.109 ns of hold slack (ff, 100 C, 1.95 V), on 93 x 93 um with 3885 um2 of cells. These figures are from ``make logic-bench`` and ``make flow`` on commit 1c01f77 (register-level simulation and routed layout); the flow repairs at ss_100C_1v60 and ff_n40C_1v95, the kit's nearest to 1.62 and 1.98 V, and times each Liberty file at both of its temperatures.

Crossing runs
-------------

``make crossing`` runs each block's bench once, without mismatch, at the crossings of the supply, temperature and passive ranges, through ``signoff/crossing.toml``, which adds three corners to the sign-off configuration: ff_lowv (ff, 1.62 V, 70 C, passives low), ss_rclow (ss, 1.62 V, 0 C, passives low) and ff_rchigh (ff, 1.98 V, 70 C, passives high). The slow-cold crossing is the locked ss corner. The run of commit eeab01c read:

.. list-table::
   :header-rows: 1

   * - Crossing
     - gm1_lin
     - noise
     - pm cmfb1, cmfb2, bias
     - startup
     - trim step, span, DNL
   * - ss
     - 0.006 %
     - 4.04 uV
     - 65.1, 64.5, 84.1 deg
     - 71.6 us
     - 130.9 uV, 8.31 mV, 0.084
   * - ff_lowv
     - 0.030 %
     - 3.49 uV
     - 56.4, 54.7, 84.4 deg
     - 59.0 us
     - 134.5 uV, 8.54 mV, 0.112
   * - ss_rclow
     - 0.006 %
     - 3.76 uV
     - 62.5, 61.8, 83.4 deg
     - 58.5 us
     - 131.9 uV, 8.38 mV, 0.085
   * - ff_rchigh
     - 0.095 %
     - 3.92 uV
     - 60.3, 58.4, 84.3 deg
     - 70.6 us
     - 135.3 uV, 8.59 mV, 0.112

Every row judged there is met. dac_match reads 88 nA at every crossing, which shows only that the block runs, since these runs have no mismatch. The comparator bench gave no figures at any crossing, as at tt (listed), so ``make crossing`` exits non-zero. One whole-circuit convert run at ff_lowv without mismatch read convert_gain -4.16 %, offset_after 54.5 uV and loop_stable 3.77 LSB; no whole-circuit run was made at the other crossings. These runs were made before the comparator's preamplifier was enlarged, and have not been repeated since.

``make crossing`` now also runs convert at ff_lowv with two mismatch samples, where node 2 swings furthest with the least headroom. With the cascode bias diodes of 1.4/5 um (Gm2) and 1.4/10 um (Gm1), which were taken back afterwards (design failures above), ``signoff sim signoff/crossing.toml convert --corner ff_lowv --samples 2`` read loop_stable 4.48 and 4.74 LSB, convert_gain 4.01 and 4.20 %, offset_after 6.8 and 34.1 uV, offset_before 284.6 and 1000.5 uV, cal_cycles 247 and no latch flips (whole circuit, DAC1 extracted). With the 1.4/20 um diodes of the present tree (commit 7165ce3) the same run read loop_stable 4.69 and 4.57 LSB, convert_gain 3.97 and 4.43 %, offset_after 23.9 and 10.2 uV, offset_before 1007 and 332 uV, cal_cycles 247 and no latch flips in samples 1 and 2: every locked row of the convert bench is met at ff_lowv. The other crossing benches have not been run since the cascode, wire-load and comparator-deck changes, and the comparator bench that they listed is gone: the model_sndr bench, whose block decks print the comparators' figures, takes its place in ``make crossing``.

With Gm1's cascode held saturated (the tree of 2836912), ``signoff sim signoff/crossing.toml`` of each bench at ff_lowv, ss_rclow and ff_rchigh without mismatch read gm1_lin 0.091, 0.063 and 0.052 %, noise 3.48, 3.74 and 3.84 uV, pm_cmfb1 54.3, 57.4 and 59.0 deg (cmfb1's DC gain 47.9, 62.3 and 69.4 dB), pm_cmfb2 58.6, 66.2 and 61.7 deg, pm_bias 84.4, 83.4 and 84.3 deg, startup 61.2, 60.6 and 73.3 us, and trim steps of 134.9, 133.1 and 132.8 uV with DNL at most 0.11 step: every row is met. model_sndr read 59.96, 58.91 and 57.00 dB. Node 1's current lies 0.42 nA off its line at ff_lowv (0.71 nA on the tree before, model_sndr at ff_lowv), 0.066 nA at ss_rclow and 0.076 nA at ff_rchigh: at ff_lowv, with 1.62 V and fast devices, node 1's higher common mode leaves Gm1's PMOS cascode the least room (the cascode-headroom row above), and cmfb1's DC gain there reads 47.9 against 52.1 dB before. No whole-circuit run was made at the crossings on this tree.

CPU time
--------

The cuts after the run of 610dc1a, each compared with the run before it:

.. list-table::
   :header-rows: 1

   * - Cut
     - Saving
     - Figures before and after
   * - The agree bench's three inputs and the tone bench at typical read the model's block benches once per corner (``blocks.shared_measure``), through a store under ``build/blocks``. Taken back: benches share no results, and every agree and tone run now measures its own blocks.
     - Ten block-bench runs had become three, out of nine agree runs and the tone run.
     - The same decks at the same corner gave the same figures.
   * - The DAC pulse deck's largest step from 20 to 200 ns.
     - 204 against 517 s of CPU for the deck (model_sndr's deck at tt, sample 1, run straight in ngspice; 250 ns).
     - Every element step within 0.015 % of the 20 ns run, the idle charge, width and centre within 0.001 %, the code departure 0.077 against 0.050 % and the superposition -0.011 against -0.007 %; 100 and 250 ns read alike to 1e-5, so the 20 ns run differs by its own step.
   * - The DAC match decks (``dac_match.sp`` and ``dac_alone.sp``) from 20 to 200 ns.
     - 11.7 against 30.7 s a run, 40 runs in each configuration.
     - i_unit 86.24447 against 86.24448 nA and source_pct -0.0224 against -0.0215 % at tt (one deck run straight in ngspice).
   * - The whole-circuit decks at trtol 3 in place of 2, once the comparators' latch was mended.
     - 381 against 445 s of CPU for the 100-clock cut of the convert deck at tt (9452 against 11361 accepted points, the same counts as in the profile below), 14 %.
     - Convert at ss, sample 2, run straight in ngspice at trtol 3: offset_before 410.7 against 414.1 uV, offset_after 64.8 against 64.8 uV, gain 2.46 against 2.39 %, loop_stable 3.27 against 3.08 LSB, no latch flips in either.
   * - CI runs a simulation a core (``signoff run -j $(nproc)``) in place of one for every two cores.
     - Wall time only.
     - None change.
   * - convert has one reset and reads the offset before calibration from the search's first window at code 64; agree and tone settle 16 clocks in place of 32; agree's comparator ramps reach +-10 mV in place of +-20 mV, and agree and tone's DAC pulse deck applies no code sequence.
     - convert 410 clocks in place of 498, agree 290 in place of 307, tone 530 in place of 546.
     - The figures of the clean-clone run below; no run of the same tree before and after was made.
   * - model_sndr ramps its comparators over +-20 mV in place of +-40 mV and the calibrated tone over +-15 mV in place of +-25 mV; the loop filter deck sweeps the trim code only where a calibration search reads it; node 1's sweep runs in 20 mV steps.
     - About 30 s a model_sndr run, 20 s a calibrated tone run, 11 s an agree or tone run and 3.6 s a loop filter deck, about 500 s over a clean-clone run.
     - On the block decks of the clean-clone run of 9f77d35: model_sndr at ss, sample 1, read every threshold as before but comparator 4's (0.5 against 1.0 mV, half a step of the ramp) and a lag of 1071.6 against 1074.7 ns; the calibrated tone at ss, sample 2, read every threshold as before and a lag of 1107.5 against 1098.4 ns; node 1's conductance at tt read 10.7416 against 10.7413 nS.

Two cuts were measured and not taken. The comparator deck at trtol 2 saved 7 % of its CPU and moved one threshold by 0.5 mV and one hysteresis by 0.5 mV. The DAC pulse deck with ``.options klu bypass=1`` found an operating point with 128 mA in VDD and was stopped. The benches' own time-outs are gone: the block decks had a 900 s limit of their own, which the agree and tone decks passed on a slow host, so a deck's cost is now its count of clocks and only signoff's bench time-outs stand, set for a host four times slower than a quiet one.

CI's cost is counted in reference cuts: the first 100 clocks of the convert deck of commit 14c5f75 at tt, sample 1, with its PULSE clock and its settings, which ``make cut`` takes from git and runs alone on the host just before the run it measures. At most 140 cuts are allowed.

The clean-clone run of ``.ci/run`` on commit e1c7a45, with an empty HOME and ``signoff run -j 8`` on eight cores, took 44.6 minutes of wall time and 16611.6 s of CPU (16482.9 s user and 128.6 s system from ``/usr/bin/time``). The reference cut took 107.5 s of CPU just before it (106.7 s user, 9628 accepted points), so the run cost 154.5 cuts, over the 140 allowed, and listed. The clean-clone run of 9f77d35 the same morning, before the last cuts in the table above, took 17794.5 s against a reference cut of 125.2 s, 142.2 cuts: the cut, run alone, moved by 14 % between the two mornings and the run under eight simulations by 7 %, so the count carries a few cuts of the host's own spread. The calibrated tone bench costs about 37 of them. apatrim ended in SIGNOFF OPEN, with the calibrated tone's row at ss listed, and dac in SIGNOFF PASS. Each bench in the run of e1c7a45, with the time from the first to the last file of each run's folder, which for a single-threaded simulation is close to its CPU:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Clocks a run
     - Accepted points, all runs
     - Each, s
     - Total, min
   * - tone_calibrated
     - 4
     - 790
     - 330454
     - 1134 to 1204
     - 78.2
   * - agree
     - 9
     - 290
     - 279553
     - 434 to 595
     - 73.0
   * - convert
     - 6
     - 409
     - 261748
     - 379 to 590
     - 48.3
   * - model_sndr
     - 6
     - block decks only
     -
     - 207 to 228
     - 21.5
   * - tone
     - 1
     - 546
     - 57973
     - 843
     - 14.1
   * - stability
     - 3
     -
     -
     - 174 to 225
     - 10.4
   * - startup
     - 3
     -
     -
     - 32 to 307
     - 6.3
   * - dac_match
     - 40
     -
     -
     - 5 to 6
     - 3.6
   * - flow, trim_transfer, noise, gm1_lin, logic
     - 14
     -
     -
     - 1 to 118
     - 4.2

The faults took 315 s of the run's wall time (model_sndr at ss with two samples, stability at three corners and the logic bench) and signoff/dac.toml about 40 s. In each agree run the whole circuit takes about 400 s and the block decks about 100 s (DAC pulse, loop filter and comparator decks); in the calibrated tone about 940 s and 140 s.

A 100-clock cut of the convert deck at tt (the first 100 clocks of commit 3484719's deck, run straight in ngspice with ``rusage all``, five other simulations on the eight cores) took 92 s of CPU: 11361 accepted and 3541 rejected time points and 76533 Newton iterations over 5240 equations, with 61 % of the time in loading the devices, 22 % in KLU's factorisation and 6 % in the solves. The circuit holds 921 MOSFETs: 205 in the extracted DAC1, 203 in the seven comparators, 137 in the trim DAC, 104 in DAC2 and 90 in the drivers. About 80 % of the accepted points fall in the 244 ns after each clock edge, 39 after the rising edge and 42 after the falling one, with about 12 over the rest of the clock. The same cut at trtol 3 took 14 % fewer iterations (9452 accepted points), and with ``method=gear`` 28 % more; at trtol 3 the codes took another path from the fourth clock after reset with the same mean code, as a delta-sigma loop does for any small change, so its figures can be compared only at the rows' own level. trtol was left at 2: the saving is about a tenth of the whole-circuit runs and was not reached with figures to compare before the clean-clone run.

The clean-clone run of ``.ci/run`` on commit ffbc99b, with an empty HOME, took 69 minutes of wall time and 246 CPU-minutes (14629 s user and 123 s system from ``/usr/bin/time``), with ``signoff run -j 4`` on eight cores; it ended in SIGNOFF OPEN (apatrim, model_agree at ff and +8 mV listed) and SIGNOFF PASS (dac). That is over the 180 CPU-minutes that CI allows, and it is listed in ``signoff/pending``. The run of 53ee7db the same day, with all eight cores, took 41 minutes and 220 CPU-minutes, the last six minutes beside another run. Its nine agree runs took 561 to 644 s each (about 190 s of block decks and 430 s for the 307 clocks of the whole circuit), its six convert runs 596 to 830 s and the tone run 847 s. On that day the host ran slower than when the figures below were taken: a 100-clock cut of the convert deck of commit 4da9854 (``build/cpu_final``, run straight in ngspice beside the CI run's four simulations) took 178.7 s of CPU, 1.77 s a clock against the 0.87 s measured on it before, and the same cut of the present agree deck took 149.4 s, 1.48 s a clock. At the earlier speed the whole run would be near 120 CPU-minutes; that is an estimate from one deck's ratio, not a measurement. Neither figure shows the whole-circuit clock under 1 s of CPU on the present tree. The agree bench leaves out the noise deck and ramps its comparators over +-20 mV, which took about 50 s off each of its runs.

On the tree of commit 4da9854, with the estimated wire loads, DAC1 from its extraction with the fingers merged and trtol 2, a whole-circuit clock of the convert bench at tt costs 0.87 s of CPU: the two mismatch samples of the clean-clone run's decks, run straight in ngspice with only each other on the eight cores, took 478 and 387 s for 498 clocks each. In the clean-clone run of ``.ci/run`` on that commit, with up to eight simulations on the eight cores, the convert runs took 413 to 581 s of wall time and the tone run 590 s for 563 clocks; the whole run took 17 minutes and 90 CPU-minutes. The agreement runs still to come add nine whole-circuit runs of about 290 clocks, near 40 CPU-minutes at this cost. The steps that led here: Magic's unmerged extraction cost about 1.5 times the schematic, the merged one about 1.2 times, the wire loads added 39 % more time points, and trtol 2 took 20 % off (see the failures above).

Before the wire loads and the drawn DAC, a whole-circuit clock of the convert bench at tt cost 0.88 s of CPU, and one of the tone bench 0.90 s, with KLU, device bypass, trtol 1, a 1 us maximum step, the DAC reference legs as ten-finger stacks and the short DAC2 stacks. The tree before these changes cost 3.70 s. The figures are from ``signoff sim signoff/apatrim.toml convert --corner tt`` (2 mismatch samples of 498 clocks, 878 s of CPU, with two other simulations on the eight cores) and ``signoff sim signoff/apatrim.toml tone --corner tt`` (562 clocks, 507 s), and from the same convert run of the old tree (3684 s, with four to six other simulations). KLU, bypass, the 1 us step and the fingered reference legs together read 1.41 s with six to eight other simulations and 1.07 s with two, and the short DAC2 stacks took that to 0.88 s. The cost that is left is in the devices that switch or sit in long stacks: 7 StrongARM comparators of 29 devices, the 90 devices of the DAC drivers, and 117 stack devices in the DAC1 unit sources and sinks.

The clean-clone run of ``.ci/run`` on commit 1fa1680, before those changes, took 12 minutes of wall time and 54 CPU-minutes on eight cores. Its six convert runs took 365 to 469 s and its tone run 512 s, each while eight other simulations shared the cores. The agreement runs still to come add nine whole-circuit runs of about 290 clocks, near 40 CPU-minutes at this cost.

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
