# roastrip

roastrip is one readout channel for a DC-coupled silicon pad detector of 20 pF and 20 nA leakage, on IHP SG13G2 with sg13_hv MOS, rppd resistors and cap_cmim capacitors. It runs from one supply of 3.0 to 3.6 V over -40 to 85 C. A folded-cascode charge amplifier (CSA) with a 2 pF feedback capacitor gives 0.5 mV/fC, a CR-RC2 shaper gives the energy output EOUT, and a continuous comparator gives the timing output TOUT.

The timing output needs no fast shaper. The CSA drives its feedback capacitor C_f through its own source follower F1, so the current in F1 is its bias less the current closing through C_f, which is the detector current. A triode device MS in the drain of F1 turns that current into the voltage SENSE. A full copy of the F1 branch, whose source node is drained by a 3-bit trim DAC, gives the threshold THR, and the comparator fires when the detector current exceeds the DAC current. A second follower F2, ten copies of F1 at ten times its current, drives the shaper and the DC feedback resistor R_f, so neither the shaper load nor the leakage reaches the sense path.

## 1. Block diagram

The signal path is drawn below.

```
           C_f (cap_cmim)                     R_pz: 10 copies of R_f
     +---------||---------FB          +------[R_pz]------+
     |      R_f (pMOS triode)  \      |   C_d = 10 C_f    |   R_1 || C_1
     +-------[R_f]-------OUT    \ OUT-+--------||---------+--[A1]--R2--[A2]--R_o--o EOUT
     |                    |      \                        stage 1  stage 2  C_o
IN o-+--[CSA core]--X--+--[F2 x10]-+
                       +--[F1]-----FB         +--[F1 copy]-- FBR --> trim DAC (TRIM2..0)
                       |    |                 |     |
                       |  SENSE --[MS]-- VSS  |   THR --[MR]-- VSS
                       +----------------------+
                 SENSE, THR --> [comparator] --o TOUT

 [bias generator with start-up] -> constant-gm and temperature-flat currents, VREF, VRF, VTRI
```

## 2. Blocks and ports

Each block is one subcircuit in one file under circuits/. The blocks are listed in the following table.

| Block | File | Ports | Contents |
|---|---|---|---|
| Feedback resistor unit | rf_unit.spice | S D G | one long sg13_hv_pmos in triode, 5 MOhm with VRF, well on S |
| CSA core | csa.spice | IN VREF X FB OUT IBCSA VRF VDD VSS | pMOS input pair, folded cascode with degenerated sinks, cascoded mirror load, C_f from IN to FB, R_f from OUT to IN |
| Follower | follower.spice | G S D IB VDD | pMOS source follower with a current-source load |
| Follower bank | follower_bank.spice | X FB OUT SENSE THR FBR IBF VTRI VDD VSS | F1, its copy, F2 (ten followers), MS, MR and the load bias |
| Front end | frontend.spice | IN VREF OUT SENSE THR FBR IBCSA IBF VRF VTRI VDD VSS | CSA core and follower bank |
| Operational amplifier | opamp.spice | INP INM O IB VDD VSS | two-stage Miller amplifier, used twice |
| Shaper | shaper.spice | OUT EOUT VREF VRF IBSH VDD VSS | stage 1 (C_d and R_pz into A1, R_1 and C_1), stage 2 (A2 with gain and one pole), a passive output pole |
| Comparator | comparator.spice | INP INM OUT IB VDD VSS | continuous, latch-free, pMOS input, CMOS output |
| Trim DAC | trim_dac.spice | D0 D1 D2 IOUT IREF VDD VSS | binary-weighted current sink from FBR, steered by the pins |
| Bias generator | bias.spice | VDD VSS IBCSA IBF IBSH IBCMP IBDAC VREF VRF VTRI | constant-gm core with start-up, temperature-flat current, VREF with its filter and bypass, VRF and VTRI servos |
| Channel | channel.spice | IN EOUT TOUT TRIM0 TRIM1 TRIM2 VDD VSS | top level |

The follower bank is split from the front end so that the stability bench can open the CSA loop at X between the two. The shaper uses two amplifiers and a passive last pole in place of a third amplifier, because a third amplifier driving EOUT put its own noise on the output unfiltered (doc/design_notes.rst, section 1.2). EOUT therefore has a 22.5 kOhm source impedance, and its last pole includes the 5 pF load.

The bias generator sinks every reference current out of a pMOS diode in the block that uses it, except IBDAC, which it sources into the DAC's nMOS diode. The bias pins are listed in the following table, with their values at tt from the bias block bench.

| Pin | Kind | Value at tt |
|---|---|---|
| IBCSA, IBSH | constant-gm, sunk | 10.0 uA |
| IBCMP | constant-gm, sunk | 5.0 uA |
| IBF | temperature-flat, sunk | 5.0 uA |
| IBDAC | temperature-flat, sourced | 1.2 uA |
| VREF | VDD less 1.4 V, filtered | 1.90 V |
| VRF | gate of every rf_unit | 0.36 V |
| VTRI | gate of MS and MR | 1.88 V |

## 3. Results at the typical corner

The figures below are from one run of each bench at tt (3.3 V, 27 C) on the schematic netlist, with `signoff sim signoff/roastrip.toml BENCH --corner tt`. Rows not met are listed with their figure.

| Row | Limit | Figure | Bench |
|---|---|---|---|
| Charge gain at OUT | 0.45 to 0.55 mV/fC | 0.487 mV/fC | gain.sp |
| Shaper peak INL, 10 fC to 1.5 pC | 0.5% (stretch 0.2%) | 0.040% | inl.sp |
| ENC, 85 C (.noise estimate) | 1000 e (stretch 600 e) | 1094 e, not met | enc.sp |
| Threshold error after trim, 30 samples | within 0.1 uA | -0.102 to +0.053 uA, 1 sample outside, not met | trim (roastrip.trim) |
| CSA 10-90% rise, 200 fC in 1 ns | 60 ns | 41.2 ns | rise.sp |
| TOUT delay from pulse onset | 40 ns | 24.5 ns | rise.sp |
| EOUT 10 us after 1.5 pC, of its peak | within 1% | 0.007% | tail.sp |
| Supply power | 6 mW | 4.52 mW | power.sp |
| Whole channel, errors | 0 | 0 | channel.sp |
| CSA loop phase margin | 45 degrees | 70.9 degrees | stability (roastrip.stability) |
| Shaper amplifier phase margin | 45 degrees | 82.6 degrees | stability (roastrip.stability) |
| Start-up settling | 100 us | 183 us, not met | startup.sp |
| Model peak against transistors | within 3% | not built | |

The threshold error before trim is +0.045 to +0.452 uA over the same 30 samples, at the default code 4. Each sample's code is chosen at 27 C and 3.3 V and held at the corner's own temperature and supply, so the error after trim includes the drift. One sample needs more range below code 0 than the DAC has.

The ENC is 1094 e because the shaper's later stages add 583 e and stage 1 adds 493 e (enc.sp, tt at 85 C, with each group's share printed beside it). Start-up is slow because the VRF servo settles last. Other corners were run once each while working, bench by bench, and doc/design_notes.rst lists what failed there.

## 4. Sign-off and tests

The project needs the tool `signoff`, installed on the machine, as its sign-off. It runs every bench at the corners of the specification, with fixed-seed mismatch where a row asks for it, and judges each figure. Its last line is the verdict, and only SIGNOFF PASS is signed off. Every row not yet met, and every part not yet built, stands in signoff/pending, which CI prints.

The project also needs ngspice with its shared library, the IHP SG13G2 kit under `$PDK_ROOT`, GNU make and Python 3 with NumPy and pytest (matplotlib for the plot). The two commands are listed in the following table.

| Command | What it does |
|---|---|
| `make` | runs the whole channel at tt (channel.sp), prints its figures (gain, EOUT peaks, TOUT delay) and writes build/channel_tt.png |
| `make check` | runs `signoff run` on every configuration in signoff/ and then the project's tests (`python3 -m pytest tests`) |

CI runs `.ci/run`, which installs what it uses, prints signoff/pending and calls `make check`.

## 5. Documents

The design review record is doc/design_review.rst, and the failures met while designing, with their causes and fixes, are in doc/design_notes.rst. The two documents behind the specification are cited by title: "The charge amplifier of the SER_09 chip" (translated from Italian) for the sense principle, and "0.18 um CSA ASIC for Microstrip Detectors" for the gain and feedback choice.
