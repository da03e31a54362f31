# Apatrim

Apatrim is a bridge-sensor converter IP for a wearable patch on SKY130: a second-order continuous-time delta-sigma modulator with a 3-bit flash, a Gm-C resonator and a half-return-to-zero current DAC, clocked at 128 kHz over a 4 kHz band with a ±10 mV full scale. At every reset release it disconnects its input, measures its own offset through the loop and cancels it with a 7-bit trim current DAC at the first integrator.

```
 INP -1k-+-[in_switch]-+-[gm1]-+--node 1 (C1)--[gm2]-+--node 2 (C2)--[7 comparators]--> therm[6:0]
 INN -1k-+             |       |<-[gm3]--------------+                      |
                       |       |<-[dac1]<--------------------[drivers]<-----+
                       |       |<-[trimdac]<--trim[6:0]--[logic]<--therm----+--> CODE[2:0], CAL_DONE
                       |                             +<-[dac2]<--[drivers]
```

Every analog block is a hand-written SPICE subcircuit on the kit in `cells/`, the top level with C1, C2, the integrator reset switches and the co-simulated calibration logic is `top/apatrim.spice`, the logic is SystemVerilog in `rtl/`, and the benches are plain ngspice decks in `benches/` with their measurement code in `apatrim/`. The feedback DAC's unit array is drawn by `layout/dac.py` (gdstk), and every whole-circuit bench simulates its extraction; the other blocks are schematics with an estimated wire load on every net between them (`doc/design_notes.rst`). The datasheet, `doc/datasheet.rst`, gives the ports, operating conditions, calibration sequence and timing, every result with the run that made it, and the main curves.

## Drawn DAC

![DAC1 layout](doc/dac_layout.png)

DAC1's seven elements, two dummy units and thirty reference fingers form a common-centroid array: each leg is split into two series halves placed point-symmetric about the centre, with shorted dummy columns at both sides of every row and a tap within 15 um of every diffusion. `signoff run signoff/dac.toml` judges it: DRC in the kit's KLayout deck and Magic's full rules, LVS (206 devices, 36 ports), extraction, dac_sigma on the extracted array with 40 samples, and a planted fault (one unit's cascode gate strap left out) that LVS catches. The array is 39045 um2 (135 x 289 um) in that run. The GDS is built into `build/` by `make` and is not committed.

## Results

Every figure below comes from one run of `.ci/run` on a clean clone of commit eaaa176 (empty HOME, CI=true), which calls `signoff run signoff/apatrim.toml` and `signoff run signoff/dac.toml`. The commits after eaaa176 change documents and the pending list. The whole-circuit benches (convert, tone and the transistor half of agree) simulate DAC1 from its extracted layout and every other block from its schematic with the estimated wire loads; the noise, stability and startup benches and the model's block benches also take DAC1 from its extraction with the wire loads of the nets they build, dac_match takes it without them, and the gm1_lin and trim_transfer benches are schematic. The worst value over the corners and mismatch samples is given with where it fell.

| Row | Limit | Worst figure | Where | Source | Status |
|---|---|---|---|---|---|
| tone_sndr, -1 dBFS 1 kHz tone over 512 clocks | at least 56 dB | 61.4 dB (model on the same record 60.9 dB) | tt | whole circuit, DAC1 extracted | met |
| power while converting | at most 250 uW | 151.7 uW | tt | whole circuit, DAC1 extracted | met |
| sndr, -1 dBFS in-band tone, calibrated | at least 56 dB | 57.12 dB (57.53 dB in sample 2) | ss, sample 1 | model | met; the 62 dB stretch row is missed |
| sndr_tt (own row) | at least 56 dB | 60.96 dB (61.00 dB in sample 2) | tt, sample 1 | model | met |
| sndr_ff (own row) | at least 56 dB | 57.27 dB (58.55 dB in sample 1) | ff, sample 2 | model | met |
| model_agree, mean code at -8, 0 and +8 mV | at most 0.5 % of 10 mV | 0.28 % | ff, +8 mV (at most 0.14 % elsewhere) | model against whole circuit, DAC1 extracted | met |
| offset_after | at most 150 uV | 58.0 uV (37.5 uV at tt) | ss, sample 2 | whole circuit, DAC1 extracted | met, and the 60 uV stretch row too |
| cal_cycles | at most 256 | 247 | every corner | whole circuit, DAC1 extracted | met |
| offset_before | at most 8000 uV | 1198 uV | ss, sample 1 | whole circuit, DAC1 extracted | met |
| convert_gain | at most 5 % | 3.96 % (1.28 % at tt) | ss, sample 1 | whole circuit, DAC1 extracted | met |
| loop_stable | at most 5 LSB | 4.41 LSB (3.47 LSB at tt) | ff, sample 2 | whole circuit, DAC1 extracted | met |
| latch_flips_convert, latch_flips_agree, latch_flips_tone (own rows) | 0 edges | 0 edges | every corner, sample and input (convert, agree), tt (tone) | whole circuit, DAC1 extracted | met |
| noise, estimate from .noise | at most 6 uV | 4.04 uV (3.46 uV at tt) | ss | schematic, DAC1 extracted | met |
| gm1_linearity | at most 1 % | 0.024 % | ff | schematic | met |
| dac_sigma, 40 samples | at most 0.3 % | 0.190 % | tt | extracted layout | met |
| pm_cmfb1, pm_cmfb2, pm_bias | at least 45 deg | 56.6, 57.6, 83.5 deg | ff | schematic, DAC1 extracted on node 1, DAC2 on node 2 | met |
| startup | at most 100 us | 74.3 us (66.8 us at tt, 60.5 us at ff) | ss | schematic, DAC1 extracted | met |
| trim_step, trim_span, trim_dnl, trim_monotonic (own rows) | 113.4 to 138.6 uV, at least 8 mV, at most 0.5 step, above 0 | 129.9 to 135.5 uV, 8.25 mV, 0.44 step, 0.56 step | ss | schematic | met |
| logic_bench, failed checks | 0 | 0 | no corner | register-level simulation | met |
| logic_reset, outputs unknown after reset | 0 | 0 | no corner | register-level simulation | met |
| flow_violations, routing DRC and antenna | 0 | 0 | routed logic | placed and routed logic | met |
| flow_setup, 5 % derate | at least 0 ns | 1934.2 ns | ss, -40 C, 1.60 V | placed and routed logic | met |
| flow_hold, 5 % derate | at least 0 ns | 0.109 ns | ff, 100 C, 1.95 V | placed and routed logic | met |

Both configurations ended in SIGNOFF PASS: every row was met, the three planted faults of apatrim (caught by logic_bench, sndr and pm_cmfb1) and the one of dac (by LVS) were caught, and the sndr stretch row was printed as missed. The project's own rows on `signoff/pending` gate nothing and stay open with their runs.

The model takes its parameters from block benches run at the same corner and mismatch sample, with the comparators' measured lag ahead of its quantiser. The SNDR is judged by the specification at ss; the project's own rows hold it to 56 dB at tt and ff too, and it is met with at least 1.1 dB to spare at every corner. On the tone bench's own 512-clock record the model reads 60.9 dB at tt against the transistors' 61.4 dB in this run. Outside CI, `signoff sim signoff/apatrim.toml tone --corner ff` with the comparator of eaaa176 read 65.9 dB on the transistors (whole circuit, DAC1 extracted) against the model's 58.3 dB on the same record; a 512-clock record spreads by about 2 dB with a small change of input, and this one by more. The whole-circuit decks run at trtol 3 with the default charge tolerance, at which a comparator can decide wrongly near its threshold: the whole-circuit tone at ff on an earlier tree read 3.5 dB higher with `chgtol=1e-15`, from its composed deck run straight in ngspice (design notes). The NTF zeros sit at 2.19 to 2.20 kHz at tt, 1.71 to 1.72 kHz at ss and 2.85 to 2.86 kHz at ff, below the plan's 2.31 kHz; they, the cascode headroom at 1.62 V, the DAC's reference fingers and source copy, the decks' decision accuracy and CI's CPU are on `signoff/pending` with their runs. The whole run took 83.0 minutes of wall time and 532.2 CPU-minutes with a simulation a core on eight cores, the first eight minutes beside two other simulations, on a host about 3.2 times slower than on the day of the design notes' profile (the same 100-clock deck took 294 s of CPU against 92 s, measured before the run); scaled by that ratio it is about 166 CPU-minutes, an estimate, and the measured figure is over the 150 that CI allows (design notes, CPU time).

## Set-up and use

Two commands do all the set-up on a fresh machine. The first builds the logic and the Python environment and runs the main job, the convert bench at typical; the second runs the tests.

    make convert
    make test

The project needs `signoff`, the sign-off command installed on the machine, with ngspice, Icarus Verilog, Magic, Netgen, KLayout, Yosys, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, and the SKY130 kit under `$PDK_ROOT`; `make` installs numpy, scipy, matplotlib, pytest and gdstk into `.venv`. `signoff run signoff/apatrim.toml` runs every bench at every corner and judges each figure against the specification's limits, `signoff run signoff/dac.toml` signs off the drawn DAC, and `.ci/run` does both. `make crossing` runs each block's bench at the crossings of the supply, temperature and passive ranges, outside CI. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on `signoff/pending`.
