# Apatrim

Apatrim is a bridge-sensor converter IP for a wearable patch on SKY130: a second-order continuous-time delta-sigma modulator with a 3-bit flash, a Gm-C resonator and a half-return-to-zero current DAC, clocked at 128 kHz over a 4 kHz band with a ±10 mV full scale. At every reset release it disconnects its input, measures its own offset through the loop and cancels it with a 7-bit trim current DAC at the first integrator.

```
 INP -1k-+-[in_switch]-+-[gm1]-+--node 1 (C1)--[gm2]-+--node 2 (C2)--[7 comparators]--> therm[6:0]
 INN -1k-+             |       |<-[gm3]--------------+                      |
                       |       |<-[dac1]<--------------------[drivers]<-----+
                       |       |<-[trimdac]<--trim[6:0]--[logic]<--therm----+--> CODE[2:0], CAL_DONE
                       |                             +<-[dac2]<--[drivers]
```

Every analog block is a hand-written SPICE subcircuit on the kit in `cells/`, the top level with C1, C2, the integrator reset switches and the co-simulated calibration logic is `top/apatrim.spice`, the logic is SystemVerilog in `rtl/`, and the benches are plain ngspice decks in `benches/` with their measurement code in `apatrim/`.

## Results

Figures are from the schematic (transistors), at the corner named, from `signoff sim signoff/apatrim.toml BENCH --corner CORNER` unless another run is named. Rows not met and parts not built are listed in `signoff/pending`.

| Row | Limit | Figure | Corner | Source and run |
|---|---|---|---|---|
| noise, 10 Hz to 4 kHz, estimate from .noise | at most 6 uV | 4.2 uV | tt | schematic, `noise` |
| gm1_linearity over ±15 mV | at most 1 % | 0.009 % (Gm1 24.9 uS) | tt | schematic, `gm1_lin` |
| gm1_linearity | at most 1 % | 0.006 % (22.6 uS), 0.054 % (27.3 uS) | ss, ff | schematic, `gm1_lin` |
| pm_cmfb1, pm_cmfb2, pm_bias | at least 45 deg | 59.6, 59.5, 83.0 deg | tt | schematic, `stability` |
| pm_cmfb1, pm_cmfb2, pm_bias | at least 45 deg | 63.9, 64.5, 83.7 deg | ss | schematic, `stability` |
| pm_cmfb1, pm_cmfb2, pm_bias | at least 45 deg | 54.6, 54.0, 82.7 deg | ff | schematic, `stability` |

The whole-circuit figures (convert, tone) come from the CI run of `signoff run signoff/apatrim.toml`, whose table is left in `build/signoff/apatrim/`.

## Set-up and use

Two commands do all the set-up on a fresh machine. The first builds the logic and the Python environment and runs the main job, the convert bench at typical; the second runs the tests.

    make convert
    make test

The project needs `signoff`, the sign-off command installed on the machine, with ngspice, Icarus Verilog and the SKY130 kit under `$PDK_ROOT`. `signoff run signoff/apatrim.toml` runs every bench at every corner and judges each figure against the specification's limits; `.ci/run` does the whole job. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on `signoff/pending`.
