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

 [bias generator with start-up] -> constant-gm and temperature-flat currents, VREF, VREFS, VREFB, VRF, VTRI
```

## 2. Blocks and ports

Each block is one subcircuit in one file under circuits/. The blocks are listed in the following table.

| Block | File | Ports | Contents |
|---|---|---|---|
| Feedback resistor unit | rf_unit.spice | S D G | one long sg13_hv_pmos in triode, 5 MOhm with VRF, well on S |
| CSA core | csa.spice | IN VREF X FB OUT IBCSA VRF START_N VDD VSS | pMOS input pair, folded cascode with degenerated sinks, cascoded mirror load, C_f from IN to FB, R_f from OUT to IN, power-up switches held by START_N |
| Follower | follower.spice | G S D IB VDD | pMOS source follower with a current-source load |
| Follower bank | follower_bank.spice | X FB OUT SENSE THR FBR IBF VTRI VDD VSS | F1, its copy, F2 (ten followers), MS, MR and the load bias |
| Front end | frontend.spice | IN VREF OUT SENSE THR FBR IBCSA IBF VRF VTRI START_N VDD VSS | CSA core and follower bank |
| Operational amplifier | opamp.spice | INP INM O IB VDD VSS | two-stage Miller amplifier, A1 |
| Class-AB amplifier | opamp_ab.spice | INP INM O IB VDD VSS | two-stage Miller amplifier with a class-AB output, A2 |
| Shaper | shaper.spice | OUT EOUT VREF VREFB VRF IBSH VDD VSS | stage 1 (C_d and R_pz into A1 about VREF, R_1 and C_1), stage 2 (A2 with gain and one pole about VREFB, which sets EOUT's baseline), a passive output pole |
| Comparator | comparator.spice | INP INM OUT IB VDD VSS | continuous, latch-free, pMOS input, CMOS output |
| Trim DAC | trim_dac.spice | D0 D1 D2 IOUT IREF VDD VSS | binary-weighted current sink from FBR, steered by the pins |
| Bias generator | bias.spice | VDD VSS IBCSA IBF IBSH IBCMP IBDAC VREF VREFS VREFB VRF VTRI START_N | constant-gm core with start-up, temperature-flat current, vref_raw from that current in an rppd string to VSS, VREF, the shaper's VREFS and VREFB with their filters and bypass on VSS, VRF and VTRI servos, power-up timer released above a VSS-referred supply level |
| Channel | channel.spice | IN EOUT TOUT TRIM0 TRIM1 TRIM2 VDD VSS | top level |

The follower bank is split from the front end so that the stability bench can open the CSA loop at X between the two. The shaper uses two amplifiers and a passive last pole in place of a third amplifier, because a third amplifier driving EOUT put its own noise on the output unfiltered. EOUT therefore has a 5.6 kOhm source impedance, and its last pole includes the 5 pF load. The shaper takes its own filtered copy of the reference (VREFS), because its amplifiers' input pairs kick their reference by 2 to 3 mV at full scale, which on the CSA's VREF would move IN and raise the charge gain by 4%.

At power-up the bias generator holds START_N low until VDD has passed a level near 2.5 V at tt, compared with vref_raw and so referred to VSS, and then for about 40 us more while the currents and vref_raw settle. The level follows vref_raw over the corners and crossings, from 2.35 V at ff_wcs to 2.79 V at ss_hot_bcs, and reaches 2.84 V in eight mismatch samples at ss_hot_bcs (bias_block on its 1 ms ramp, commit a5ef1e6), so START_N is released at a supply of 3.0 V everywhere. While it is low the CSA ties IN to VREF, shunts R_f and bypasses its gate filters, and VREF, VREFS and VREFB are bypassed to their raw levels, so the whole channel settles within the start-up row. The references stand above VSS, to which the detector returns, so supply ripple does not reach IN as signal.

The bias generator sinks every reference current out of a pMOS diode in the block that uses it, except IBDAC, which it sources into the DAC's nMOS diode. The bias pins are listed in the following table.

| Pin | Kind | Nominal |
|---|---|---|
| IBCSA, IBSH | constant-gm, sunk | 10 uA |
| IBCMP | constant-gm, sunk | 5 uA |
| IBF | temperature-flat, sunk | 5 uA |
| IBDAC | temperature-flat, sourced | 1.2 uA |
| VREF, VREFS | above VSS, the temperature-flat current in an rppd string, filtered near 5 Hz on VSS | 1.56 V at tt |
| VREFB | A2's reference, 0.11 V below VREFS from the same string, filtered near 5 Hz on VSS | 1.44 V at tt |
| VRF | gate of every rf_unit, servoed to a replica of 50 x 100 kOhm | 0.48 V at tt |
| VTRI | gate of MS and MR, servoed to a replica at 0.35 V, clamped from a VDD-referred gate | 2.11 V at tt |
| START_N | low during power-up, full supply after | released at 2.64 V of VDD on a 1 ms ramp, tt |

The nominal levels are those of the bias_block bench at tt (schematic bias block, commit 4ecacb1, and the same on commit a5ef1e6), and START_N's release that of the startup bench at tt on commit a5ef1e6 (signoff sim, extracted front end).

## 3. Results

The csa and follower_bank cells are drawn by layout/frontend.py, while the other blocks are schematic. Every bench simulates the drawn cells from Magic's extraction, in which `make layout` merges the parallel fingers of each device into one instance of m copies (roastrip/fingers.py), because Magic writes one device for each finger and the 677 separate fingers made each bench four to seven times slower. The kit's model simulates m copies exactly as that many fingers, except that they draw one mismatch together, and the merged netlist keeps every extracted capacitance. The drawn cells are DRC- and LVS-clean, with the areas in the following table (`signoff run signoff/frontend.toml`). The kit's deck that the sign-off runs flags an N+ active under LU.b only when all of it lies beyond 20 um of a substrate tie, so roastrip/latchup.py checks every part of every active against LU.a and LU.b, and tests/test_latchup.py finds no part of either cell beyond reach.

| Cell | Size | Area |
|---|---|---|
| csa | 163.2 x 576.0 um | 93,998 um2 |
| follower_bank | 226.8 x 219.4 um | 49,771 um2 |

The figures below come from the whole sign-off run of CI on commit d4ea283 (`make check` in a clean clone with an empty HOME, eight cores), with the csa and follower_bank cells simulated from their merged extraction and the other blocks from their schematics; every row listed is met there, and signoff/pending lists what is not. In that run the stability bench's operating point at tt stopped once with a time step too small and was taken again with 250 ns steps (roastrip/stability.py, design notes section 1.4). doc/datasheet.rst gives the full tables, the noise shares and the plots.

| Row (bench) | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| Charge gain at OUT, 200 fC (gain) | 0.45 to 0.55 mV/fC | 0.4951 | 0.4515 | 0.5481 |
| Shaper peak INL, 10 fC to 1.5 pC (inl) | 0.5%, stretch 0.2% | 0.075% | 0.133% | 0.034% |
| ENC at 85 C (100 Hz to 100 MHz), .noise estimate (enc) | 1000 e, stretch 600 e | 840 e | 873 e | 811 e |
| Threshold error after trim, 30 samples (trim) | within 0.1 uA | -0.035 to +0.039 uA | -0.020 to +0.052 uA | -0.050 to +0.034 uA |
| CSA 10-90% rise, 200 fC in 1 ns (rise) | 60 ns | 35.8 ns | 38.4 ns | 32.6 ns |
| TOUT delay, 200 fC in 1 ns (rise) | 40 ns | 20.8 ns | 28.0 ns | 19.2 ns |
| EOUT 10 us after 1.5 pC (tail) | within 1% | 0.051% | 0.054% | 0.047% |
| Supply power (power) | 6 mW at tt | 5.20 mW | | |
| Whole channel, errors (channel) | 0 | 0 | 0 | 0 |
| Phase margins, CSA, shaper, servos (stability) | 45 deg | 71.6, 59.8, 88.4 deg | 72.1, 55.3, 86.5 deg | 71.2, 61.6, 89.6 deg |
| Start-up after 1 us and 1 ms ramps (startup) | 100 us | 43.7 us | 47.1 us | 39.0 us |
| VDD at the release of START_N on a 1 ms ramp (startup) | 3.0 V | 2.64 V | 2.69 V | 2.61 V |
| EOUT per volt of VDD, peak from 100 Hz to 10 MHz (psrr) | 0.1 V/V | 0.033 V/V at 237 kHz | 0.029 V/V at 200 kHz | 0.039 V/V at 282 kHz |
| EOUT against VSS per volt of VDD, settled (supply) | within 50 mV/V | 2.8 mV/V | 2.3 mV/V | 6.6 mV/V |
| TOUT pulses on a 10 mV supply step in 100 ns (supply) | 0 | 0 | 0 | 0 |
| Model EOUT peak against the transistors, 500 fC (model) | within 3% | 0.19% | 0.32% | -0.03% |
| Front end alone, charge gain (frontend_gain, signoff/frontend.toml) | 0.45 to 0.55 mV/fC | 0.4960 | 0.4530 | 0.5480 |

The charge gain sits within 0.5% of both ends of its row, because the kit's cap_cmim corners move C_f by 10% either way, which is the row's whole width. The gain falls just outside the row at three crossings, below it at ss_hot and above it at ss_bcs (doc/crossings.rst) and with ff transistors at 3.6 V and -40 C with bcs passives (0.5507 mV/fC, gain bench at fast_hot moved to -40 C, commit c8bd456), which signoff/pending lists. channel.sp judges every event of 500 fC or more by its EOUT amplitude, which must be 0.667 mV/fC within 20%, as well as by its peak time and return to baseline.

Planted faults check that the sign-off catches a slip. In signoff/roastrip.toml the shaper's R_pz gates wired to VREF must fail the tail row, the shaper's gate pin wired to VTRI at the top level must fail the model's agreement, and one of VREF's filter capacitors returned to VDD must fail the supply-rejection row. In signoff/frontend.toml rows drawn 3 um apart must fail DRC. In tests/test_latchup.py the gate filter capacitors drawn at the end of the bias resistors' row must leave part of their actives beyond 20 um of a substrate tie (LU.b).

## 4. Sign-off and tests

The project needs the tool `signoff`, installed on the machine, as its sign-off. It runs every bench at the corners of the specification, with fixed-seed mismatch where a row asks for it, and judges each figure. Its last line is the verdict, and only SIGNOFF PASS is signed off. Every row not yet met, and every part not yet built, stands in signoff/pending, which CI prints.

The project also needs ngspice with its shared library, OpenVAF for the model, the IHP SG13G2 kit under `$PDK_ROOT`, GNU make, KLayout's Python module ($PYTHON_EXE) for the layout, and Python 3 with NumPy, pytest and matplotlib, which `make tools` installs. `make` and `make check` are the main and the test command, and the others are listed with them in the following table.

| Command | What it does |
|---|---|
| `make` | compiles the model, draws the front end and merges the fingers of its extraction (`make layout`), runs the whole channel at tt (channel.sp), prints its figures (gain, EOUT peaks, TOUT delay) and writes build/channel_tt.png |
| `make check` | runs `signoff run` on signoff/roastrip.toml and signoff/frontend.toml and then the project's tests (`python3 -m pytest tests`) |
| `make model` | compiles the Verilog-A channel model into build/models/roastrip.osdi with OpenVAF |
| `make crossings` | runs the shortest bench of each block at the crossing corners, outside CI, and writes doc/crossings.rst |
| `make records` | runs the model bench at each corner, then the model's long records (linearity to 3 pC, EOUT load, threshold against code, rate), outside CI, and writes doc/records.rst |
| `make trim-model` | runs the trim procedure on model samples whose offsets come from the trim bench's mismatch run (doc/trim_samples.csv, collected again when a whole sign-off run is in build/), outside CI, and writes doc/trim_model.rst |
| `make plots` | draws the datasheet plots in doc/plots from the records and from ENC and supply-rejection (psrr) runs on the transistors at each corner, outside CI |

CI runs `.ci/run`, which installs what it uses, prints signoff/pending and calls `make` and then `make check`. On commit 81f265d, in a clean clone with an empty HOME, it took 13.5 minutes (812 s) and 5467 CPU-seconds on eight cores, and 43.1 minutes (2586 s) and 5074 CPU-seconds with the run held to two cores (`taskset -c 0,1 bash .ci/run` in a second clean clone with an empty HOME), both with SIGNOFF PASS on both configurations. On commit d4ea283, in the same way on eight cores, it took 21.9 minutes (1315 s) and 8675 CPU-seconds, with SIGNOFF PASS on both configurations; each bench ran about 1.6 times as long as in the table below, the longest being stability at tt (222 s, its operating point taken twice) and a trim sample at slow_cold (92 s). The trim bench's 90 mismatch samples took about 3870 of the eight-core run's CPU-seconds on commit 81f265d, the sum of their runs' times. Each bench's time at each corner, from that eight-core run, is listed in the following table, where the trim bench's time is that of one mismatch sample.

| Bench | tt | slow_cold | fast_hot | Slowest corner |
|---|---|---|---|---|
| gain | 14 s | 15 s | 14 s | 15 s |
| inl | 77 s | 80 s | 75 s | 80 s |
| enc (85 C) | 17 s | 20 s | 16 s | 20 s |
| rise | 37 s | 41 s | 40 s | 41 s |
| tail | 14 s | 13 s | 14 s | 14 s |
| power | 13 s | | | 13 s |
| channel | 27 s | 25 s | 29 s | 29 s |
| stability | 103 s | 113 s | 94 s | 113 s |
| startup | 39 s | 44 s | 41 s | 44 s |
| psrr | 12 s | 10 s | 9 s | 12 s |
| supply | 28 s | 29 s | 24 s | 29 s |
| model | 33 s | 34 s | 29 s | 34 s |
| trim, one sample (median of 30, longest) | 28 s, 30 s | 49 s, 56 s | 51 s, 60 s | 60 s |
| frontend_gain (signoff/frontend.toml) | 2 s | 2 s | 2 s | 2 s |

The figures are wall times of each run, from its deck's start to its log's end, with eight runs at once, so a run alone takes less. Outside CI, `make crossings` runs gain, rise, tail and startup at the five crossings in at most 25, 70, 25 and 58 s a run, eight at once on the netlists of commit d4ea283 with 250 ns steps in the pseudo-transient operating point. The block benches added to signoff/crossings.toml take at most 62 s (bias_block, commit a5ef1e6, eight at once) and 46 s (sense_margins, --schematic, six runs at once on commit 81f265d) a corner. A trim sample at slow_cold and fast_hot powers the channel up twice, once at 27 C and 3.3 V and once at the corner's own conditions, and most of each power-up goes to the 20 ns pacing from 3 to 16 us (doc/trim.rst, section 6). The planted faults took 51 s and the front end's DRC, LVS and extraction are in the rest.

## 5. Documents

The datasheet is doc/datasheet.rst, the trim procedure that a tester runs is doc/trim.rst and its run on model samples is doc/trim_model.rst, the model is described in doc/model.rst and its long records are in doc/records.rst. The design review record is doc/design_review.rst, the failures met while designing, with their causes and fixes, are in doc/design_notes.rst, and the crossing runs are in doc/crossings.rst. The two documents behind the specification are cited by title: "The charge amplifier of the SER_09 chip" (translated from Italian) for the sense principle, and "0.18 um CSA ASIC for Microstrip Detectors" for the gain and feedback choice.
