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

The converter is simulated as a schematic, with junction areas and estimated wire loads.
The limits are the specification's and are held by `signoff run signoff/adc.toml`.

Each figure in the following table is from one run of `.ci/run` on a fresh clone on
2026-12-21 (`signoff run signoff/adc.toml`, SIGNOFF OPEN, 2129 s on 8 cores), on the
schematic with no layout yet. Single `signoff sim` runs of each bench at each corner gave
the same figures.

| Row (figure)                     | Limit         | tt                 | slow_cold          | fast_hot           | Bench      |
|----------------------------------|---------------|--------------------|--------------------|--------------------|------------|
| ramp_codes (codes_seen)          | ≥ 16          | 16                 | 16                 | 16                 | ramp       |
| ramp_monotonic (code_reversals)  | ≤ 0           | 0                  | 0                  | 0                  | ramp       |
| sine_sndr (sndr_db)              | ≥ 22 dB, tt   | 25.53 dB           | not a row          | not a row          | sine       |
| power (total_mw)                 | ≤ 90 mW, tt   | 54.97 mW           | not a row          | not a row          | power      |
| dnl (dnl_lsb), seeds 1 and 2     | ≤ 0.5 LSB     | 0.166, 0.209 LSB   | 0.173, 0.231 LSB   | not measured (1), 0.240 LSB | thresholds |
| overdrive (wrong_decisions)      | ≤ 0           | 0 (-20, 85 C)      | 0 (-20, 85 C)      | 0 (-20, 85 C)      | overdrive  |
| latch_swing (latch_swing_mv)     | 250 to 350 mV | 277.1 to 335.3 mV  | 271.2 to 328.7 mV  | 283.1 to 341.6 mV  | overdrive  |
| offset_sigma (vos_mv), 30 seeds  | ≤ 3 mV        | 2.39 mV            | not a row          | not a row          | offset     |
| th_hd3 (hd3_dbc)                 | ≤ -30 dBc     | -49.5 dBc          | -48.85 dBc         | -49.4 dBc          | th         |
| vce_max (vce_max_v), 2.625 V     | ≤ 1.5 V       | 1.171 V at -20 C, not measured at 85 C (1) | 1.178 V at -20 C, 1.137 V at 85 C | 1.167 V at -20 C, 1.152 V at 85 C | stress |
| bias_phase_margin                | ≥ 45 deg      | 70.5 deg           | 72.7 deg           | 68.1 deg           | bias_loop  |
| bias_startup (current_error_pct) | ≤ 1 %         | 0.013 %            | 0.62 %             | 0.0023 %           | startup    |
| overdrive_2g, stretch            | ≤ 0           | 0 (-20, 85 C)      | not measured (2)   | 0 (-20, 85 C)      | overdrive  |

Notes to the table:
1. ngspice loses the operating point of the whole converter here. Gmin stepping meets NaN
   from the HBT self-heating model, also with the 1 Gohm shunt on every node (design
   note 4.7).
2. The logic clock converter does not follow a 250 ps half period at slow_cold.

The benches also print design figures that no row holds. They are given in the following
table, from the `signoff sim` runs.

| Figure                                | tt              | slow_cold       | fast_hot        | Bench      |
|---------------------------------------|-----------------|-----------------|-----------------|------------|
| clock edge at the far slice (10-90 %) | 70.4 to 76.2 ps | 82.7 to 90.5 ps | 59.3 to 63.7 ps | overdrive  |
| slice decision delay at 1.5 GS/s      | 322 to 349 ps   | 424 to 481 ps   | 266 to 281 ps   | overdrive  |
| vbn ripple                            | 3.3 to 4.1 mV   | 3.4 to 4.2 mV   | 3.9 mV (seed 2) | thresholds |
| input-referred LSB                    | 25.0 mV         | 23.9 mV         | 26.4 mV         | thresholds |
| ladder settling spread (rms)          | 0.865 mV        | 1.256 mV        | 0.583 mV        | th         |
| lowest tail VDS at 2.625 V            | 0.660 V         | 0.651 V         | 0.666 V         | stress     |
| vcc and dvdd power, logic alone       | 52.0, 2.97, 0.70 mW |             |                 | power      |

Rows and parts that are not met or not built yet are listed in `signoff/pending`, which
CI prints.

## 2 Ports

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

## 3 Building and testing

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

## 4 Layout of the repository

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
