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
2026-12-21 (commit c456476, `signoff run` SIGNOFF OPEN for `adc.toml` and SIGNOFF PASS
for `slice.toml`, 2369 s on 8 cores). An earlier run of commit 2f7db26, whose circuits
and benches are the same, gave the same figures. The worst figure is the one nearest its limit, and the margin is
its distance from that limit. The last column says how the slice was simulated. The
converter rows come from the converter bench, which holds the CML-to-CMOS converter
alone as a schematic and no slice.

| Row (figure)                    | Limit          | tt                  | slow_cold           | fast_hot            | Worst, margin                | Slice       |
|---------------------------------|----------------|---------------------|---------------------|---------------------|------------------------------|-------------|
| ramp_codes (codes_seen)         | ≥ 16           | 16                  | 16                  | 16                  | 16, 0                        | extracted   |
| ramp_monotonic (code_reversals) | ≤ 0            | 0                   | 0                   | 0                   | 0, 0                         | extracted   |
| sine_sndr (sndr_db)             | ≥ 22 dB, tt    | 25.59 dB            | not a row           | not a row           | 25.59 dB, 3.59 dB            | extracted   |
| power (total_mw)                | ≤ 90 mW, tt    | 59.24 mW            | not a row           | not a row           | 59.24 mW, 30.76 mW           | extracted   |
| dnl (dnl_lsb), seeds 1 and 2    | ≤ 0.5 LSB      | 0.2117, 0.2045      | 0.2219, 0.1792      | none (1), 0.2106    | 0.2219 LSB slow_cold, 0.278  | extracted   |
| overdrive (wrong_decisions)     | ≤ 0            | 0 (-20, 85 C)       | 0 (-20, 85 C)       | 0 (-20, 85 C)       | 0, 0                         | extracted   |
| latch_swing (latch_swing_mv)    | 250 to 350 mV  | 277.1 to 316.5 mV   | 271.2 to 310.5 mV   | 283.1 to 322.2 mV   | 271.2 mV slow_cold, 21.2 mV  | extracted   |
| offset_sigma (vos_mv), 30 seeds | ≤ 3 mV         | 2.18 mV             | not a row           | not a row           | 2.18 mV, 0.82 mV             | extracted   |
| th_hd3 (hd3_dbc)                | ≤ -30 dBc      | -48.83 dBc          | -47.74 dBc          | -49.27 dBc          | -47.74 dBc slow_cold, 17.74 dB | extracted |
| vce_max (vce_max_v), 2.625 V    | ≤ 1.5 V        | 1.169 V at -20 C, none at 85 C (1) | 1.175 V, 1.138 V | 1.166 V, 1.154 V | 1.175 V slow_cold, 0.325 V | extracted |
| bias_phase_margin               | ≥ 45 deg       | 55.75 deg           | 59.06 deg           | 52.48 deg           | 52.48 deg fast_hot, 7.48 deg | extracted   |
| bias_startup (current_error_pct)| ≤ 1 %          | 0.0017 %            | 0.048 %             | 0.0002 %            | 0.048 % slow_cold, 0.95 %    | extracted   |
| converter_stuck, 30 seeds       | ≤ 0            | not a row           | 0                   | 0                   | 0, 0                         | none        |
| converter_delay (2), 30 seeds   | ≤ 250 ps       | not a row           | 351.3 to 411.7 ps   | 277.5 to 331.5 ps   | 411.7 ps slow_cold, missed   | none        |
| overdrive_2g, stretch (3)       | ≤ 0            | 0 (-20, 85 C)       | 12 at -20 C, none at 85 C | 0 (-20, 85 C) | printed only                 | extracted   |

Notes to the table:
1. ngspice loses the operating point of the whole converter in this run, with NaN from
   the HBT self-heating model in gmin stepping (design notes 5.4 and 5.8). Both rows
   stay open.
2. The converter delay is the project's own row, held to 250 ps, and is missed.
3. The stretch row gates nothing. At slow_cold and 2 GHz the converter output does not
   settle within the half period.

The benches also print design figures that no row holds. They are given in the following
table, from the same run.

| Figure                                | tt               | slow_cold        | fast_hot         | Bench      |
|---------------------------------------|------------------|------------------|------------------|------------|
| clock edge at the far slice (10-90 %) | 72.2 to 77.9 ps  | 84.7 to 92.4 ps  | 60.9 to 65.3 ps  | overdrive  |
| slice decision delay at 1.5 GS/s      | 364.9 to 444.3 ps | 476.6 to 555.0 ps | 298.9 to 381.2 ps | overdrive |
| vbn ripple                            | 2.00 to 2.63 mV  | 2.11 to 2.74 mV  | 2.54 mV (seed 2) | thresholds |
| input-referred LSB                    | 25.36 to 26.07 mV | 24.27 to 25.01 mV | 27.35 mV (seed 2) | thresholds |
| ladder settling spread (rms)          | 1.163 mV         | 1.651 mV         | 0.786 mV         | th         |
| vcc and dvdd power, logic alone       | 57.93, 1.31, 0.69 mW |              |                  | power      |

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
signoff/adc.toml overdrive --schematic` at each corner on the same design, with no
estimated wire loads.

| Figure (overdrive bench, -20 and 85 C)  | Corner    | Schematic          | Extracted          |
|-----------------------------------------|-----------|--------------------|--------------------|
| wrong decisions at 1.5 GS/s             | every one | 0                  | 0                  |
| latch swing                             | tt        | 276.7 to 315.6 mV  | 277.1 to 316.5 mV  |
| latch swing                             | slow_cold | 270.4 to 309.1 mV  | 271.2 to 310.5 mV  |
| latch swing                             | fast_hot  | 282.8 to 321.7 mV  | 283.1 to 322.2 mV  |
| decision delay                          | tt        | 334 to 409 ps      | 365 to 444 ps      |
| decision delay                          | slow_cold | 431 to 508 ps      | 477 to 555 ps      |
| decision delay                          | fast_hot  | 276 to 357 ps      | 299 to 381 ps      |
| wrong decisions at 2 GS/s, -20 C        | slow_cold | 0                  | 12                 |

The offset row was not run on the schematic of this design. Before the layout, with
estimated wire loads and the earlier converter, it gave 2.39 mV sigma over 30
seeds.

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

`make layout` draws the comparator slice into `build/layout/slice.gds`, and `make plot`
renders it to `doc/slice_layout.png`. `make crossings` runs the shortest bench of each
block at the crossings of the specification's ranges, outside CI.

## 5 Layout of the repository

| Folder     | Contents                                                       |
|------------|----------------------------------------------------------------|
| spice/     | one subcircuit a block, `adc_core` the analog top level        |
| rtl/       | logic and its synthesis script                                 |
| bench/     | ngspice testbenches, shared bench sources, post scripts        |
| tools/     | gate netlist writer, device lists, extracted-finger merge      |
| layout/    | slice layout script and its plot script                        |
| signoff/   | configurations, locked limits, pending list                    |
| crossings/ | configuration of the corner crossings, run outside CI          |
| doc/       | design review and design notes                                 |
| tests/     | unit tests of the scripts, with their inputs in tests/cases/   |
