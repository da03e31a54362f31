# Apatrim

Apatrim is a bridge-sensor converter IP for a wearable patch on SKY130: a second-order continuous-time delta-sigma modulator with a 3-bit flash, a Gm-C resonator and a half-return-to-zero current DAC, clocked at 128 kHz over a 4 kHz band with a ±10 mV full scale. At every reset release it disconnects its input, measures its own offset through the loop and cancels it with a 7-bit trim current DAC at the first integrator.

```
 INP -1k-+-[in_switch]-+-[gm1]-+--node 1 (C1)--[gm2]-+--node 2 (C2)--[7 comparators]--> therm[6:0]
 INN -1k-+             |       |<-[gm3]--------------+                      |
                       |       |<-[dac1]<--------------------[drivers]<-----+
                       |       |<-[trimdac]<--trim[6:0]--[logic]<--therm----+--> CODE[2:0], CAL_DONE
                       |                             +<-[dac2]<--[drivers]
```

Every analog block is a hand-written SPICE subcircuit on the kit in `cells/`, the top level with C1, C2, the integrator reset switches and the co-simulated calibration logic is `top/apatrim.spice`, the logic is SystemVerilog in `rtl/`, and the benches are plain ngspice decks in `benches/` with their measurement code in `apatrim/`. The feedback DAC's unit array is drawn by `layout/dac.py` (gdstk), and every whole-circuit bench simulates its extraction; the other blocks are schematics with an estimated wire load on every net between them (`doc/design_notes.rst`).

## Drawn DAC

![DAC1 layout](doc/dac_layout.png)

DAC1's seven elements, two dummy units and thirty reference fingers form a common-centroid array: each leg is split into two series halves placed point-symmetric about the centre, with shorted dummy columns at both sides of every row and a tap within 15 um of every diffusion. `signoff run signoff/dac.toml` judges it: DRC in the kit's KLayout deck and Magic's full rules, LVS (206 devices, 36 ports), extraction, dac_sigma on the extracted array with 40 samples, and a planted fault (one unit's cascode gate strap left out) that LVS catches. The array is 39045 um2 (139 x 289 um) in that run. The GDS is built into `build/` by `make` and is not committed.

## Results

Every figure below is from the schematic (transistors) and comes from one run of `.ci/run`, which calls `signoff run signoff/apatrim.toml`, on a clean clone of commit 1fa1680. That run ended in SIGNOFF OPEN with every failing item on `signoff/pending`; the commits after it change only documents, comments in the cells and the figures quoted in the pending reasons. The worst value over the corners and mismatch samples is given with where it fell.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| tone_sndr, -1 dBFS 1 kHz tone over 512 clocks | at least 56 dB | 60.2 dB | tt | met |
| power while converting | at most 250 uW | 153.0 uW | tt | met |
| offset_after | at most 150 uV | 40.9 uV (23.9 uV at tt) | ff, sample 1 | met, and the 60 uV stretch row too |
| cal_cycles | at most 256 | 247 | every corner | met |
| offset_before | at most 8000 uV | 2790 uV | ss, sample 1 | met |
| convert_gain | at most 5 % | 7.23 % (2.40 % at tt) | ff, sample 2 | missed at ff, met at tt and ss |
| loop_stable | at most 5 LSB | 4.89 LSB (4.02 LSB at tt) | ff, sample 2 | met |
| noise, estimate from .noise | at most 6 uV | 6.05 uV (4.20 uV at tt) | ff | missed at ff |
| gm1_linearity | at most 1 % | 0.053 % | ff | met |
| dac_sigma, 40 samples | at most 0.3 % | 0.116 % | tt | met on the schematic; the layout is not drawn |
| pm_cmfb1, pm_cmfb2, pm_bias | at least 45 deg | 54.6, 54.0, 82.7 deg | ff | met |
| startup | at most 100 us | 277 us | ss | missed |

The model rows (sndr, model_agree), the logic rows (logic_bench, logic_reset) and the flow rows have no bench yet. The planted CMFB fault is caught at tt and reads no margin at ss and ff, which is listed. The whole run took 12 minutes and 54 CPU-minutes on eight cores, while one more simulation shared them. A whole-circuit clock costs 0.88 s of CPU on the convert bench at tt (see `doc/design_notes.rst`).

## Set-up and use

Two commands do all the set-up on a fresh machine. The first builds the logic and the Python environment and runs the main job, the convert bench at typical; the second runs the tests.

    make convert
    make test

The project needs `signoff`, the sign-off command installed on the machine, with ngspice, Icarus Verilog, Magic, Netgen, KLayout and the SKY130 kit under `$PDK_ROOT`; `make` installs numpy, scipy, matplotlib, pytest and gdstk into `.venv`. `signoff run signoff/apatrim.toml` runs every bench at every corner and judges each figure against the specification's limits, `signoff run signoff/dac.toml` signs off the drawn DAC, and `.ci/run` does both. `make crossing` runs each block's bench at the crossings of the supply, temperature and passive ranges, outside CI. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on `signoff/pending`.
