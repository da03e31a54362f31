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

DAC1's seven elements, two dummy units and thirty reference fingers form a common-centroid array: each leg is split into two series halves placed point-symmetric about the centre, with shorted dummy columns at both sides of every row and a tap within 15 um of every diffusion. `signoff run signoff/dac.toml` judges it: DRC in the kit's KLayout deck and Magic's full rules, LVS (206 devices, 36 ports), extraction, dac_sigma on the extracted array with 40 samples, and a planted fault (one unit's cascode gate strap left out) that LVS catches. The array is 39045 um2 (139 x 289 um) in that run. The GDS is built into `build/` by `make` and is not committed.

## Results

Every figure below comes from one run of `.ci/run` on a clean clone of commit 4da9854, which calls `signoff run signoff/apatrim.toml` and `signoff run signoff/dac.toml`. The first ended in SIGNOFF OPEN with only the parts not yet built on `signoff/pending` (the model, the logic's testbench, reset test and flow); the second ended in SIGNOFF PASS. The commits after it change only documents. The whole-circuit benches (convert, tone) and the dac_match and stability benches simulate DAC1 from its extracted layout and every other block from its schematic, with the estimated wire loads in the convert and tone benches; the block benches are schematic. The worst value over the corners and mismatch samples is given with where it fell.

| Row | Limit | Worst figure | Where | Source | Status |
|---|---|---|---|---|---|
| tone_sndr, -1 dBFS 1 kHz tone over 512 clocks | at least 56 dB | 58.0 dB | tt | whole circuit, DAC1 extracted | met |
| power while converting | at most 250 uW | 151.5 uW | tt | whole circuit, DAC1 extracted | met |
| offset_after | at most 150 uV | 92.0 uV (37.5 uV at tt) | ss, sample 2 | whole circuit, DAC1 extracted | met; the 60 uV stretch row is missed at ss |
| cal_cycles | at most 256 | 247 | every corner | whole circuit, DAC1 extracted | met |
| offset_before | at most 8000 uV | 1208 uV | ss, sample 1 | whole circuit, DAC1 extracted | met |
| convert_gain | at most 5 % | 3.78 % (0.59 % at tt) | ff, sample 2 | whole circuit, DAC1 extracted | met |
| loop_stable | at most 5 LSB | 4.90 LSB (4.20 LSB at tt) | ff, sample 1 | whole circuit, DAC1 extracted | met |
| noise, estimate from .noise | at most 6 uV | 4.04 uV (3.46 uV at tt and ff) | ss | schematic | met |
| gm1_linearity | at most 1 % | 0.024 % | ff | schematic | met |
| dac_sigma, 40 samples | at most 0.3 % | 0.184 % (dac.toml), 0.190 % (apatrim.toml) | tt | extracted layout | met |
| pm_cmfb1, pm_cmfb2, pm_bias | at least 45 deg | 56.3, 53.9, 83.5 deg | ff | schematic, DAC1 extracted on node 1 | met |
| startup | at most 100 us | 74.2 us | ss | schematic | met |
| trim_step (own row) | 113.4 to 138.6 uV | 129.9 to 135.5 uV | ff, sample 1 | schematic | met |
| trim_span (own row) | at least 8 mV | 8.25 mV | ss, sample 2 | schematic | met |
| trim_dnl (own row) | at most 0.5 step | 0.44 step | ss, sample 1 | schematic | met |
| trim_monotonic (own row), smallest step | above 0 | 0.56 step | ss, sample 1 | schematic | met |

The model rows (sndr, model_agree), the logic rows (logic_bench, logic_reset) and the flow rows have no bench yet. The planted CMFB fault is caught at tt, ss and ff, and the planted layout fault (a missing cascode gate strap) by LVS. The whole run took 17 minutes and 90 CPU-minutes on eight cores. A whole-circuit clock costs 0.87 s of CPU on the convert bench at tt (see `doc/design_notes.rst`).

## Set-up and use

Two commands do all the set-up on a fresh machine. The first builds the logic and the Python environment and runs the main job, the convert bench at typical; the second runs the tests.

    make convert
    make test

The project needs `signoff`, the sign-off command installed on the machine, with ngspice, Icarus Verilog, Magic, Netgen, KLayout, Yosys, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, and the SKY130 kit under `$PDK_ROOT`; `make` installs numpy, scipy, matplotlib, pytest and gdstk into `.venv`. `signoff run signoff/apatrim.toml` runs every bench at every corner and judges each figure against the specification's limits, `signoff run signoff/dac.toml` signs off the drawn DAC, and `.ci/run` does both. `make crossing` runs each block's bench at the crossings of the supply, temperature and passive ranges, outside CI. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on `signoff/pending`.
