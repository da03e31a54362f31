Design notes
============

The loop is built as the plan gives it, with node 1 at 0.1 V a unit of x1 and the quantiser's outer level at 0.21875 V differential. The values that follow from the coefficients are C1 = 31.3 pF, Gm1 = 25 uS, Gm2 = 2.8 uS, Gm3 = 23.5 nS, C2 = 10 pF, a DAC1 unit of 88 nA and a DAC2 unit of 112 nA. Figures below are from the schematic at tt unless a corner is named, each from ``signoff sim`` of the bench named while designing; the whole-circuit figures are in the README, from the sign-off run of commit 64f2308.

Departures from the plan
------------------------

Gm1 and Gm2 are cascoded on both sides. The plan's uncascoded cell gave a differential DC gain of 24, which puts the first integrator's leak near 5 kHz, above the resonator's 2.31 kHz, so the NTF zeros would be lost. The cascoded Gm1 has a gain of about 540 at 1.62 V.

The CMFB sense inputs of Gm1 and Gm2 are ports (SENSEP, SENSEN), tied to the outputs at the top level. This lets the stability bench break each common-mode loop at a gate.

Gm3 has balanced 1:80 PMOS and NMOS mirror outputs, so it puts no common-mode current on node 1.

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
   * - Noise reads 6.27 uV at ff against 6 uV (4.20 uV at tt).
     - Not analysed yet.
     - Listed in ``signoff/pending``.
   * - The start-up bench reads 266 us against 100 us.
     - Not found yet; the integrators are held by their reset switches as in use.
     - Listed in ``signoff/pending``.

CPU time
--------

A short tone run of 77 clocks of the whole circuit (every block as transistors, the logic in Icarus through d_cosim) took 298 s of CPU at tt. That run used the committed DAC and drivers with first scratch versions of the trim DAC and input switch, which are not the committed ones; the figure is 3.9 s a clock against the target of 1.0 s. The convert bench of 498 clocks therefore takes about 32 minutes and the tone bench about 37, so both have a 50-minute limit. The cost is in the clocked edges of seven StrongARM comparators, the DAC units and their drivers, all at transistor level; it is listed in ``signoff/pending``.
