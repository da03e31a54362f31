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

Every figure below comes from one run of `.ci/run` on a clean clone of commit e1c7a45 (empty HOME, CI=true), which calls `signoff run signoff/apatrim.toml` and `signoff run signoff/dac.toml`; the commits after it change documents, one comment, the pending list's reasons and the datasheet's curves. The whole-circuit benches (convert, tone, the calibrated tone and the transistor half of agree) simulate DAC1 from its extracted layout and every other block from its schematic with the estimated wire loads, and co-simulate the calibration logic; the noise, stability and startup benches and the model's block benches also take DAC1 from its extraction with the wire loads of the nets they build, dac_match takes it without them, and the gm1_lin and trim_transfer benches are schematic. The worst value over the corners and mismatch samples is given with where it fell.

| Row | Limit | Worst figure | Where | Source | Status |
|---|---|---|---|---|---|
| tone_sndr, -1 dBFS 1 kHz tone over 512 clocks, trim at code 64 | at least 56 dB | 61.82 dB (model on the same record 63.82 dB) | tt | whole circuit, DAC1 extracted | met |
| power while converting | at most 250 uW | 147.7 uW | tt | whole circuit, DAC1 extracted | met |
| tone_sndr_calibrated (own row), -1 dBFS 1.25 kHz tone over 512 clocks after the logic's own calibration | at least 56 dB | 52.43 dB (55.52 dB in sample 1; 61.97 and 61.22 dB at tt) | ss, sample 2 | whole circuit, DAC1 extracted | missed at ss, listed after three attempts |
| sndr, -1 dBFS in-band tone, calibrated | at least 56 dB | 56.24 dB (57.64 dB in sample 2) | ss, sample 1 | model | met; the 62 dB stretch row is missed |
| sndr_tt (own row) | at least 56 dB | 60.14 dB (61.51 dB in sample 2) | tt, sample 1 | model | met |
| sndr_ff (own row) | at least 56 dB | 58.01 dB (58.09 dB in sample 2) | ff, sample 1 | model | met |
| model_agree, mean code at -8, 0 and +8 mV | at most 0.5 % of 10 mV | 0.42 % | ff, 0 mV (0.14 % elsewhere) | model against whole circuit, DAC1 extracted | met |
| offset_after | at most 150 uV | 47.7 uV (44.3 uV at tt) | ff, sample 1 | whole circuit, DAC1 extracted | met, and the 60 uV stretch row too |
| cal_cycles | at most 256 | 247 | every corner | whole circuit, DAC1 extracted | met |
| offset_before | at most 8000 uV | 1909 uV, the largest of two mismatch samples at each corner; not a bound on the spread over parts | ss, sample 1 | whole circuit, DAC1 extracted | met |
| convert_gain | at most 5 % | 3.82 % (0.52 % at tt) | ff, sample 2 | whole circuit, DAC1 extracted | met |
| loop_stable | at most 5 LSB | 4.33 LSB (3.58 LSB at tt) | ff, sample 1 | whole circuit, DAC1 extracted | met |
| decisions_convert, decisions_agree, decisions_tone, decisions_tone_calibrated (own rows) | 0 errors | 0 errors | every corner, sample and input of each bench | whole circuit, DAC1 extracted | met |
| noise, estimate from .noise | at most 6 uV | 4.03 uV (3.45 uV at tt) | ss | schematic, DAC1 extracted | met |
| gm1_linearity | at most 1 % | 0.059 % | ff | schematic | met |
| dac_sigma, 40 samples | at most 0.3 % | 0.190 % | tt | extracted layout | met |
| pm_cmfb1, pm_cmfb2, pm_bias | at least 45 deg | 52.9, 57.8, 83.5 deg | ff | schematic, DAC1 extracted on node 1, DAC2 on node 2 | met |
| startup | at most 100 us | 74.3 us (66.8 us at tt, 60.4 us at ff) | ss | schematic, DAC1 extracted | met |
| trim_step, trim_span, trim_dnl, trim_monotonic (own rows) | 113.4 to 138.6 uV, at least 8 mV, at most 0.5 step, above 0 | 131.3 to 136.0 uV, 8.34 mV, 0.17 step, 0.83 step | ff and ss | schematic | met |
| logic_bench, failed checks | 0 | 0 | no corner | register-level simulation | met |
| logic_reset, outputs unknown after reset | 0 | 0 | no corner | register-level simulation | met |
| flow_violations, routing DRC and antenna | 0 | 0 | routed logic | placed and routed logic | met |
| flow_setup, 5 % derate | at least 0 ns | 1934.2 ns | ss, -40 C, 1.60 V | placed and routed logic | met |
| flow_hold, 5 % derate | at least 0 ns | 0.109 ns | ff, 100 C, 1.95 V | placed and routed logic | met |

apatrim ended in SIGNOFF OPEN and dac in SIGNOFF PASS. Every locked row was met, and the four planted faults were caught: the search's sign reversed, by logic_bench (103 failed checks); Gm1's degeneration drawn a tenth as long, by sndr (9.49 dB at ss); Gm1's common-mode feedback inputs swapped, by pm_cmfb1 (-128.1 deg at ff); and a DAC cascode strap left out, by LVS. The one failed row is the project's own tone_sndr_calibrated: the whole-circuit tone after the logic's own calibration fails at ss, at 55.52 and 52.43 dB against 56 dB, while it reads 61.97 and 61.22 dB at tt, and it stays on `signoff/pending` after three recorded attempts (design notes, calibrated tone). The sndr stretch row was printed as missed. Only a last line of SIGNOFF PASS is signed off, so apatrim is not signed off.

Gm1's NMOS cascode takes its gate from a replica of the input pair's source, so the pair's drain sits 0.1 V above the source at every corner, and the common-mode feedback holds node 1 at 0.87 to 0.90 V in the loop, near its 0.9 V reference. Node 1's own current now lies at most 0.02 nA off its line over its swing at ss and tt and 0.07 nA at ff (model_sndr's block decks), where Gm1's cascode near triode had bent it by 0.87 nA at ss, and the calibrated tone's third harmonic at tt reads -68.0 and -64.6 dBc.

The model takes its parameters from block benches run at the same corner and mismatch sample, with the comparators' measured lag ahead of its quantiser and each node's measured bend. The specification judges SNDR at ss on the model, where it reads 56.24 and 57.64 dB, 0.24 dB above the limit in sample 1; the project's own rows hold the model to 56 dB at tt and ff too. The block decks draw a sample's mismatch in their own device order, so the model's sample is another part from the same spread as the whole circuit's; on the calibrated tone's record over 24 input offsets at ss the model reads 55.6 and 57.0 dB with a spread of 2.5 dB, and the transistors' six records at ss in the design notes average about 2.5 dB lower, from noise at the band edge that the model does not show. At tt the two agree within a record's spread. The whole-circuit benches count every comparator decision against its own preamplifier output, every code against thermometer order, the drivers' pulse bits and every clock edge for a time point inside it, and every count read 0. The NTF zeros sit at 2.18 to 2.20 kHz at tt, 1.70 to 1.72 kHz at ss and 2.82 to 2.84 kHz at ff, below the plan's 2.31 kHz; they, the cascode headroom at 1.62 V, the DAC's reference fingers and source copy, the calibrated tone at ss and CI's cost are on `signoff/pending` with their runs. The whole run took 44.6 minutes of wall time and 16611.6 s of CPU with a simulation a core on eight cores; the reference cut (`make cut`, run alone just before) took 107.5 s, so the run cost 154.5 cuts against the 140 allowed (design notes, CPU time).

## Set-up and use

Two commands do all the set-up on a fresh machine. The first builds the logic and the Python environment and runs the main job, the convert bench at typical; the second runs the tests.

    make convert
    make test

The project needs `signoff`, the sign-off command installed on the machine, with ngspice, Icarus Verilog, Magic, Netgen, KLayout, Yosys, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, and the SKY130 kit under `$PDK_ROOT`; `make` installs numpy, scipy, matplotlib, pytest and gdstk into `.venv`, at the exact versions of `requirements.txt`. `signoff run signoff/apatrim.toml` runs every bench at every corner and judges each figure against the specification's limits, `signoff run signoff/dac.toml` signs off the drawn DAC, and `.ci/run` does both. `make crossing` runs each block's bench at the crossings of the supply, temperature and passive ranges, outside CI, and `make cut` runs the reference cut that CI's cost is counted in. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on `signoff/pending`.
