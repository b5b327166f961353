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

Each figure in the following table is from one run of `.ci/run` on a fresh clone on
2026-12-21 (commit 539ed03, `signoff run` SIGNOFF OPEN for `adc.toml` and SIGNOFF PASS
for `slice.toml`, 2471 s on 8 cores beside two other ngspice runs). The worst figure is
the one nearest its limit, and the margin is its distance from that limit. A second run,
of commit 75a7b0a with the same circuits and benches and nothing else on the machine,
gave the same figures in 1740 s. The last column says how the slice was simulated. The
converter rows come from the converter bench, which holds the CML-to-CMOS converter
alone as a schematic and no slice.

| Row (figure)                    | Limit          | tt                  | slow_cold           | fast_hot            | Worst, margin                | Slice       |
|---------------------------------|----------------|---------------------|---------------------|---------------------|------------------------------|-------------|
| ramp_codes (codes_seen)         | ≥ 16           | 16                  | 16                  | 16                  | 16, 0                        | extracted   |
| ramp_monotonic (code_reversals) | ≤ 0            | 0                   | 0                   | 0                   | 0, 0                         | extracted   |
| sine_sndr (sndr_db)             | ≥ 22 dB, tt    | 26.06 dB            | not a row           | not a row           | 26.06 dB, 4.06 dB            | extracted   |
| power (total_mw)                | ≤ 90 mW, tt    | 73.61 mW            | not a row           | not a row           | 73.61 mW, 16.39 mW           | extracted   |
| dnl (dnl_lsb), seeds 1 and 2    | ≤ 0.5 LSB      | 0.2824, 0.1883      | 0.2411, 0.1965      | 0.3215, 0.2319      | 0.3215 LSB fast_hot, 0.1785  | extracted   |
| overdrive (wrong_decisions)     | ≤ 0            | 0 (-20, 85 C)       | 0 (-20, 85 C)       | 0 (-20, 85 C)       | 0, 0                         | extracted   |
| latch_swing (latch_swing_mv)    | 250 to 350 mV  | 277.1 to 316.5 mV   | 271.1 to 310.5 mV   | 283.1 to 322.2 mV   | 271.1 mV slow_cold, 21.1 mV  | extracted   |
| offset_sigma (vos_mv), 30 seeds | ≤ 3 mV         | 2.03 mV             | not a row           | not a row           | 2.03 mV, 0.97 mV             | extracted   |
| th_hd3 (hd3_dbc)                | ≤ -30 dBc      | -48.27 dBc          | -47.93 dBc          | -48.31 dBc          | -47.93 dBc slow_cold, 17.93 dB | extracted |
| vce_max (vce_max_v), 2.625 V    | ≤ 1.5 V        | 1.180 V, 1.146 V    | 1.183 V, 1.138 V    | 1.177 V, 1.154 V    | 1.183 V slow_cold, 0.317 V   | extracted   |
| bias_phase_margin               | ≥ 45 deg       | 55.75 deg           | 59.06 deg           | 52.48 deg           | 52.48 deg fast_hot, 7.48 deg | extracted   |
| bias_startup (current_error_pct)| ≤ 1 %          | 0.032 %             | 0.224 %             | 0.0081 %            | 0.224 % slow_cold, 0.78 %    | extracted   |
| converter_stuck, 30 seeds       | ≤ 0            | not a row           | 0                   | 0                   | 0, 0                         | none        |
| converter_delay (1), 30 seeds   | ≤ 250 ps       | not a row           | 197.1 to 238.2 ps   | 164.5 to 226.1 ps   | 238.2 ps slow_cold, 11.8 ps  | none        |
| overdrive_2g, stretch (2)       | ≤ 0            | 0 (-20, 85 C)       | 0 (-20, 85 C)       | 0 (-20, 85 C)       | 0, printed only              | extracted   |

Notes to the table:
1. The converter delay is the project's own row, held to 250 ps.
2. The stretch row gates nothing.

The vce_max figures are at -20 C and 85 C, and the thresholds figures are for seeds 1
and 2, in that order. The benches also print design figures that no row holds. They are given in the following table, from the same run.

| Figure                                | tt               | slow_cold        | fast_hot         | Bench      |
|---------------------------------------|------------------|------------------|------------------|------------|
| clock edge at the far slice (10-90 %) | 72.2 to 77.9 ps  | 84.7 to 92.4 ps  | 60.9 to 65.3 ps  | overdrive  |
| slice decision delay at 1.5 GS/s      | 242.3 to 279.2 ps | 283.7 to 326.0 ps | 209.3 to 243.1 ps | overdrive |
| vbn ripple                            | 1.68, 2.32 mV    | 1.75, 2.37 mV    | 1.62, 2.25 mV    | thresholds |
| input-referred LSB                    | 25.43, 25.71 mV  | 24.28, 24.61 mV  | 26.83, 26.91 mV  | thresholds |
| ladder settling spread (rms)          | 0.341 mV         | 0.521 mV         | 0.237 mV         | th         |
| vcc and dvdd power, logic alone       | 66.69, 6.93, 0.71 mW |              |                  | power      |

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
The extracted figures are from the CI run, and the schematic ones from `signoff sim
signoff/adc.toml overdrive --schematic --corner tt,slow_cold,fast_hot` on commit
26d2d43, whose circuits are those of the CI run, with no estimated wire loads.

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
