# ample-strobe

ample-strobe is a 4-bit, 1.5 GS/s flash ADC on IHP SG13G2 for the baseband of an
impulse-radio UWB receiver. A switched-emitter-follower track-and-hold drives two rppd
reference ladders whose taps carry the held signal shifted by fixed steps, so each of
fifteen comparator slices sees the input less its own threshold. Each slice holds a
cascoded preamplifier, a split-bias master-slave npn13G2 latch and a CML-to-CMOS
converter. The logic votes out bubbles, captures and retimes Gray code and gives binary.
Every analog block is a hand-written ngspice subcircuit on the PDK's devices, and the
logic is synthesisable SystemVerilog on sg13g2_stdcell.

```
 vin ──► track_hold ──► ladder ──► 15 × slice ─────────────► adc_logic ──► code[3:0]
            ▲   ckc         ▲ vbn   ▲ ckc   (preamp, ms_latch,   ▲ ckl
 clk ──► clock_buffer ──────┴───────┴────── cml2cmos)  ─────────┘
 vref ─► bias ──► vbn, decoupled, to every tail and ladder sink
```

The split bias sets this comparator apart. One clock pair steers the gain tail between
the master and slave gain pairs, and a second clock pair steers the latch tail between
the slave and master latch pairs, so tracking and regeneration currents are sized apart.

## 1 Results

The comparator slice is simulated from its drawn and extracted layout in every bench
that holds a slice. The other blocks are simulated as schematics, with junction areas
and estimated wire loads. The limits are the specification's and are held by
`signoff run signoff/adc.toml`. The slice's own configuration, `signoff/slice.toml`,
adds DRC, LVS and a decision row on the slice alone.

Each figure in the following table is from one run of `.ci/run` on a fresh clone of
commit 6305d1e on 2026-12-21, with an empty HOME and nothing else running on 8 cores
(`signoff run` SIGNOFF OPEN for `adc.toml`, only the logic's rows open, and SIGNOFF
PASS for `slice.toml`; 781 s of wall time and 90 CPU-minutes). The worst figure is the one nearest
its limit, and the margin is its distance from that limit. The last column says where
each figure comes from: the transistor circuit with the extracted slice, the
schematic (the converter bench holds the CML-to-CMOS converter alone and no slice),
or the real-number model, whose parameters come from schematic runs of the T/H and
ladder and whose edges are compared with a DC sweep of the transistor converter with
the extracted slice.

| Row (figure)                    | Limit          | tt                  | slow_cold           | fast_hot            | Worst, margin                 | From        |
|---------------------------------|----------------|---------------------|---------------------|---------------------|-------------------------------|-------------|
| ramp_codes (codes_seen)         | ≥ 16           | 16                  | 16                  | 16                  | 16, 0                         | extracted   |
| ramp_monotonic (code_reversals) | ≤ 0            | 0                   | 0                   | 0                   | 0, 0                          | extracted   |
| sine_sndr (sndr_db)             | ≥ 22 dB, tt    | 26.06 dB            | not a row           | not a row           | 26.06 dB, 4.06 dB             | extracted   |
| power (total_mw)                | ≤ 90 mW, tt    | 73.60 mW            | not a row           | not a row           | 73.60 mW, 16.40 mW            | extracted   |
| dnl (dnl_lsb), seeds 1 and 2    | ≤ 0.5 LSB      | 0.2736, 0.1820      | 0.2425, 0.1631      | 0.3212, 0.2177      | 0.3212 LSB fast_hot, 0.1788   | extracted   |
| overdrive (wrong_decisions)     | ≤ 0            | 0 (-20, 85 C)       | 0 (-20, 85 C)       | 0 (-20, 85 C)       | 0, 0                          | extracted   |
| latch_swing (latch_swing_mv)    | 250 to 350 mV  | 277.4 to 316.6 mV   | 271.4 to 310.5 mV   | 283.4 to 322.3 mV   | 271.4 mV slow_cold, 21.4 mV   | extracted   |
| offset_sigma (vos_mv), 30 seeds | ≤ 3 mV         | 2.03 mV             | not a row           | not a row           | 2.03 mV, 0.97 mV              | extracted   |
| th_hd3 (hd3_dbc)                | ≤ -30 dBc      | -48.27 dBc          | -47.91 dBc          | -48.30 dBc          | -47.91 dBc slow_cold, 17.91 dB | extracted  |
| vce_max (vce_max_v), 2.625 V    | ≤ 1.5 V        | 1.180 V, 1.146 V    | 1.183 V, 1.138 V    | 1.177 V, 1.154 V    | 1.183 V slow_cold, 0.317 V    | extracted   |
| bias_phase_margin               | ≥ 45 deg       | 74.72 deg           | 79.55 deg           | 69.43 deg           | 69.43 deg fast_hot, 24.43 deg | extracted   |
| bias_startup (current_error_pct)| ≤ 1 %          | 0.033 %             | 0.233 %             | 0.0081 %            | 0.233 % slow_cold, 0.767 %    | extracted   |
| model_sndr (sndr_db)            | ≥ 22 dB        | 24.68 dB            | 23.30 dB            | 25.35 dB            | 23.30 dB slow_cold, 1.30 dB   | model       |
| model_agreement (edge_error_lsb)| ≤ 0.25 LSB     | 0.0575              | 0.0599              | 0.0539              | 0.0599 LSB slow_cold, 0.190   | model       |
| converter_stuck, 30 seeds (1)   | ≤ 0            | not a row           | 0                   | 0                   | 0, 0                          | schematic   |
| converter_delay, 30 seeds (1)   | ≤ 250 ps       | not a row           | 197.1 to 238.3 ps   | 164.5 to 226.1 ps   | 238.3 ps slow_cold, 11.7 ps   | schematic   |
| stack_tail_vds, 2.375 V, -20 C (1) | ≥ 0.25 V    | not a row           | 0.368 V             | not a row           | 0.368 V, 0.118 V              | extracted   |
| stack_vbc, 2.375 V, -20 C (1)   | ≤ 0.65 V       | not a row           | 0.394 V             | not a row           | 0.394 V, 0.256 V              | extracted   |
| overdrive_2g, stretch (2)       | ≤ 0            | 0 (-20, 85 C)       | 0 (-20, 85 C)       | 0 (-20, 85 C)       | 0, printed only               | extracted   |

Notes to the table:
1. Rows of the project's own. The converter delay is held to 250 ps. The stack rows hold
   the tail NMOS above its saturation voltage (0.238 V at ss and -20 C) and the HBT
   base-collector junctions below the 0.67 to 0.71 V at which their forward current
   reaches 1 % of the base current at -20 C.
2. The stretch row gates nothing.

The vce_max figures are at -20 C and 85 C, and the thresholds figures are for seeds 1
and 2, in that order. The benches also print design figures that no row holds. They are
given in the following table, from the same run.

| Figure                                | tt               | slow_cold        | fast_hot         | Bench, from           |
|---------------------------------------|------------------|------------------|------------------|-----------------------|
| clock edge at the far slice (10-90 %) | 72.1 to 77.9 ps  | 84.6 to 92.3 ps  | 60.8 to 65.2 ps  | overdrive, extracted  |
| slice decision delay at 1.5 GS/s      | 242.3 to 279.3 ps | 283.7 to 326.1 ps | 209.3 to 243.1 ps | overdrive, extracted |
| vbn ripple                            | 1.68, 2.24 mV    | 1.75, 2.29 mV    | 1.62, 2.19 mV    | thresholds, extracted |
| input-referred LSB                    | 25.56, 25.82 mV  | 24.38, 24.65 mV  | 26.97, 27.16 mV  | thresholds, extracted |
| master readings against the decision  | 2, 0             | 1, 0             | 1, 0             | thresholds, extracted |
| threshold resolution (resolution_lsb) | 0.016, 0.016 LSB | 0.023, 0.023 LSB | 0.010, 0.009 LSB | thresholds, extracted |
| ladder settling spread (rms)          | 0.341 mV         | 0.520 mV         | 0.236 mV         | th, extracted         |
| vcc and dvdd power, logic alone       | 66.67, 6.93, 0.71 mW |              |                  | power, extracted      |
| DNL and INL, 65536-sample ramp, 3 mV offsets | 0.332, 0.328 LSB | 0.340, 0.339 LSB | 0.325, 0.317 LSB | model          |
| T/H gain at DC and at 700 MHz, pole   | 1.066, 1.024, 11.75 GHz | 1.085, 1.044, 9.97 GHz | 1.038, 0.996, 13.70 GHz | model bench, schematic |
| T/H HD3 with ladder and preamplifier load | -48.56 dBc   | -48.38 dBc       | -48.49 dBc       | model bench, schematic |
| LSB of the model's edges              | 24.79 mV         | 23.67 mV         | 26.09 mV         | model                 |

The thresholds are read from each master 5 ps before its latching edge. Against a ramp
of twice the density at tt, each threshold moved by at most 0.007 LSB against the
converter's straight line and the DNL by 0.0016 LSB, while the whole curve moved by up
to 0.064 LSB as an offset and a gain, in proportion to the ramp step (design note
4.11). The model takes the T/H gain at DC, about 4 % above its gain at 700 MHz, so its
SNDR reads about 1.2 dB low at slow_cold (design note 7.1). Its DNL and INL come from a
record too long for the transistor benches.

Rows and parts that are not met or not built yet are listed in `signoff/pending`, which
CI prints.

## 2 Slice layout

The slice is drawn by `layout/slice.py` from the PDK's PCells and the kit's npn13G2
cell, and `make plot` renders it (`doc/slice_layout.png`). The preamplifier's input pair
is placed common centroid over its eight instances with dummies at both ends, and the
latch pairs and the rppd loads are matched by placement. The figures of the drawn slice
are given in the following table, from the same CI run (`signoff run signoff/slice.toml`,
SIGNOFF PASS).

| Figure                                    | Value                   |
|-------------------------------------------|-------------------------|
| size                                      | 159.4 × 41.0 µm (6540 µm²) |
| DRC (kit KLayout deck), LVS (Magic, Netgen) | clean, matched        |
| slice_decide, alternate ±1/2 LSB at 1.5 GS/s | 0 wrong decisions at tt, slow_cold and fast_hot |

The rows that the slice carries are compared with its schematic in the following table.
The extracted figures are from the CI run of commit 539ed03, and the schematic ones from
`signoff sim signoff/adc.toml overdrive --schematic --corner tt,slow_cold,fast_hot` on
commit 26d2d43, whose circuits are those of that run, with no estimated wire loads. Both
ran the overdrive bench at 26 cycles, before the bias loop got its nulling resistor.

| Figure (overdrive bench, -20 and 85 C)  | Corner    | Schematic          | Extracted          |
|-----------------------------------------|-----------|--------------------|--------------------|
| wrong decisions at 1.5 and 2 GS/s       | every one | 0                  | 0                  |
| latch swing                             | tt        | 276.7 to 315.6 mV  | 277.1 to 316.5 mV  |
| latch swing                             | slow_cold | 270.4 to 309.0 mV  | 271.1 to 310.5 mV  |
| latch swing                             | fast_hot  | 282.8 to 321.7 mV  | 283.1 to 322.2 mV  |
| decision delay                          | tt        | 217.1 to 249.6 ps  | 242.3 to 279.2 ps  |
| decision delay                          | slow_cold | 254.4 to 291.3 ps  | 283.7 to 326.0 ps  |
| decision delay                          | fast_hot  | 188.1 to 218.2 ps  | 209.3 to 243.1 ps  |

The offset row was not run on the schematic of this design. Before the layout, with
estimated wire loads and the first converter, it gave 2.39 mV sigma over 30 seeds.

![slice layout](doc/slice_layout.png)

## 3 Ports

The ports of the analog top level `adc_core` and of the logic are given in the
following table.

| Port            | Direction | Level                                                        |
|-----------------|-----------|--------------------------------------------------------------|
| vinp, vinn      | in        | 400 mV p-p differential full scale, 1.65 V common mode, 50 Ω source |
| ckp, ckn        | in        | 500 mV p-p differential, 1.65 V common mode, 1.5 GHz         |
| vref            | in        | 0.500 V through 1 kΩ, draws under 1 µA                       |
| vcc             | supply    | 2.5 V ± 5 %                                                  |
| dvdd            | supply    | 1.2 V ± 5 %                                                  |
| gnd             | supply    | 0 V                                                          |
| t[15:1]         | out       | thermometer code on dvdd, t[k] high when vin > (k − 8) × 25 mV |
| ckl             | out       | logic clock on dvdd, rises after the falling sample-clock edge |
| rst_n (logic)   | in        | asynchronous reset, active low                               |
| code[3:0] (logic) | out     | binary code, two logic-clock cycles after the decision       |

## 4 Building and testing

The project needs these tools on the machine: ngspice 45 with XSPICE d_cosim, Icarus
Verilog, Yosys with read_slang, Python 3 with NumPy, pytest and the KLayout module, the
PDK under `$PDK_ROOT/ihp-sg13g2`, and `signoff`, the sign-off command. Only a last line of
`SIGNOFF PASS` from `signoff` is signed off. `SIGNOFF OPEN` means that every failing
item is on the pending list.

Two commands do all the set-up on a fresh machine:

- `make` builds the logic views (Icarus image for d_cosim, Yosys gate netlist in
  SPICE, device lists) and the slice layout, and runs the main job: the whole circuit converting a
  691.4 MHz full-scale sine at the typical corner, printing its codes and SNDR.
- `make test` runs the unit tests of the measurement scripts and then `signoff run`
  on every configuration in `signoff/`.

`make model` compiles the real-number model (`model/adc_model.sv`) with its driver in
Icarus. The model bench of `adc.toml` compiles its own copy in each run folder, takes the
T/H gain, pole and third-order term, the ladder's thresholds and the whole converter's
DC thresholds from ngspice runs at its corner, and then runs the model.

`make layout` draws the comparator slice into `build/layout/slice.gds`, and `make plot`
renders it to `doc/slice_layout.png`. `make crossings` runs the shortest bench of each
block at the crossings of the specification's ranges, outside CI.

## 5 Layout of the repository

| Folder     | Contents                                                       |
|------------|----------------------------------------------------------------|
| spice/     | one subcircuit a block, `adc_core` the analog top level        |
| rtl/       | logic and its synthesis script                                 |
| model/     | real-number model, its driver and the model bench's script     |
| bench/     | ngspice testbenches, the model bench's decks, post scripts     |
| tools/     | gate netlist writer, device lists, extracted-finger merge      |
| layout/    | slice layout script and its plot script                        |
| signoff/   | configurations, locked limits, pending list                    |
| crossings/ | configuration of the corner crossings, run outside CI          |
| doc/       | design review and design notes                                 |
| tests/     | unit tests of the scripts, with their inputs in tests/cases/   |
