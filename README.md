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
and estimated wire loads, and the logic is routed by the PDK's stock OpenROAD flow. The
limits are the specification's and are held by `signoff run signoff/adc.toml`. The
slice's own configuration, `signoff/slice.toml`, adds DRC, LVS and a decision row on the
slice alone.

Each figure in the following table is from one run of `.ci/run` on a fresh clone of
commit 8e372f7 on 2026-12-21, with an empty HOME and nothing else running on 8 cores
(`signoff run` SIGNOFF PASS for `adc.toml` and for `slice.toml`; 811 s of wall time and
83 CPU-minutes). The worst figure is the one nearest its limit over every corner, seed
and temperature of the row, and the margin is its distance from that limit. The
datasheet (`doc/datasheet.rst`) gives every row at each corner, the timing, the power by
block against the specification's budget and the main curves.

| Row (figure)                     | Limit          | Worst (where)                     | Margin     | From            |
|----------------------------------|----------------|-----------------------------------|------------|-----------------|
| ramp_codes (codes_seen)          | ≥ 16           | 16                                | 0          | extracted slice |
| ramp_monotonic (code_reversals)  | ≤ 0            | 0                                 | 0          | extracted slice |
| sine_sndr (sndr_db)              | ≥ 22 dB        | 26.06 dB (tt)                     | 4.06 dB    | extracted slice |
| power (total_mw)                 | ≤ 90 mW        | 75.17 mW (tt)                     | 14.83 mW   | extracted slice |
| dnl (dnl_lsb), 2 seeds           | ≤ 0.5 LSB      | 0.3141 LSB (fast_hot, seed 2)     | 0.1859 LSB | extracted slice |
| overdrive (wrong_decisions)      | ≤ 0            | 0                                 | 0          | extracted slice |
| offset_sigma (vos_mv), 30 seeds  | ≤ 3 mV         | 1.82 mV (tt)                      | 1.18 mV    | extracted slice |
| latch_swing (latch_swing_mv)     | 250 to 350 mV  | 271.3 mV (slow_cold, -20 C)       | 21.3 mV    | extracted slice |
| th_hd3 (hd3_dbc)                 | ≤ -30 dBc      | -47.89 dBc (slow_cold)            | 17.89 dB   | extracted slice |
| vce_max (vce_max_v), 2.625 V     | ≤ 1.5 V        | 1.177 V (slow_cold, -20 C)        | 0.323 V    | extracted slice |
| bias_phase_margin                | ≥ 45 deg       | 69.43 deg (fast_hot)              | 24.43 deg  | extracted slice |
| bias_startup (current_error_pct) | ≤ 1 %          | 0.225 % (slow_cold)               | 0.775 %    | extracted slice |
| model_sndr (sndr_db)             | ≥ 22 dB        | 23.30 dB (slow_cold)              | 1.30 dB    | model           |
| model_agreement (edge_error_lsb) | ≤ 0.25 LSB     | 0.0599 LSB (slow_cold)            | 0.190 LSB  | model           |
| logic_bench (failures)           | ≤ 0            | 0                                 | 0          | model and RTL   |
| logic_reset (unknown_outputs)    | ≤ 0            | 0                                 | 0          | RTL and routed gates |
| logic_route (route_violations)   | ≤ 0            | 0                                 | 0          | routed gates    |
| logic_setup (setup_slack_ns)     | ≥ 0 ns         | 0.0351 ns (slow Liberty)          | 0.0351 ns  | routed gates    |
| logic_hold (hold_slack_ns)       | ≥ 0 ns         | 0.0242 ns (fast Liberty)          | 0.0242 ns  | routed gates    |
| converter_stuck, 30 seeds (1)    | ≤ 0            | 0                                 | 0          | schematic       |
| converter_delay, 30 seeds (1)    | ≤ 250 ps       | 199.0 ps (slow_cold, 85 C)        | 51.0 ps    | schematic       |
| launch_early (1)                 | ≥ -347 ps      | -337.3 ps (fast_hot, 85 C)        | 9.7 ps     | extracted slice |
| launch_late (1)                  | ≤ -247 ps      | -275.7 ps (slow_cold, -20 C)      | 28.7 ps    | extracted slice |
| logic_capture (wrong_codes) (1)  | ≤ 0            | 0 of 13 codes (tt)                | 0          | extracted slice, routed gates |
| logic_sdf (sdf_wrong_codes) (1)  | ≤ 0            | 0 of 4088 reads                   | 0          | routed gates    |
| stack_tail_vds, 2.375 V, -20 C (1) | ≥ 0.25 V     | 0.381 V (slow_cold)               | 0.131 V    | extracted slice |
| stack_vbc, 2.375 V, -20 C (1)    | ≤ 0.65 V       | 0.394 V (slow_cold)               | 0.256 V    | extracted slice |
| overdrive_2g, stretch (2)        | ≤ 0            | 0                                 | printed only | extracted slice |
| budget rows, stretch (2)         | 30, 10, 4, 1 mW | 41.92, 21.43, 8.51, 2.86 mW (tt) | printed only | extracted slice |

Notes to the table:
1. Rows of the project's own. The converter delay is held to 250 ps. The launch rows keep
   the thermometer's change 40 ps inside the logic's timing constraints in the overdrive
   bench. The logic's capture row compares every code of the whole transistor converter
   with the code of its thermometer, and the SDF row reads the routed logic at the kit's
   slow and fast Liberty corners. The stack rows hold the tail NMOS above its saturation
   voltage (0.238 V at ss and -20 C) and the HBT base-collector junctions below the 0.67 to
   0.71 V at which their forward current reaches 1 % of the base current at -20 C.
2. Stretch rows gate nothing. The budget rows hold the specification's power budget near
   45 mW, line by line, which the converter does not meet (design review R19).

Rows and parts that are not met or not built yet are listed in `signoff/pending`, which
CI prints.

## 2 Slice layout

The slice is drawn by `layout/slice.py` from the PDK's PCells and the kit's npn13G2
cell, and `make plot` renders it (`doc/slice_layout.png`). The preamplifier's input pair
is placed common centroid over its eight instances with dummies at both ends, and the
latch pairs and the rppd loads are matched by placement. The figures of the drawn slice
are given in the following table, from the same CI run (`signoff run signoff/slice.toml`,
SIGNOFF PASS). The converter was redrawn with two feed-forward MIM capacitors for the
slow, hot corner (design note 5.21) within the same outline.

| Figure                                    | Value                   |
|-------------------------------------------|-------------------------|
| size                                      | 159.4 × 41.0 µm (6540 µm²) |
| DRC (kit KLayout deck), LVS (Magic, Netgen) | clean, matched        |
| slice_decide, alternate ±1/2 LSB at 1.5 GS/s | 0 wrong decisions at tt, slow_cold and fast_hot |

The rows that the slice carries were compared with its schematic, before the converter
was redrawn, in the following table. The extracted figures are from the CI run of commit 539ed03, and the schematic ones from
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
| code[3:0] (logic) | out     | binary code, after the second ckl edge that follows the latching edge; valid window in the datasheet, section 4 |

## 4 Building and testing

The project needs these tools on the machine: ngspice 45 with XSPICE d_cosim, Icarus
Verilog, Yosys with read_slang, OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`,
Python 3 with NumPy, pytest, Matplotlib and the KLayout module, the PDK under
`$PDK_ROOT/ihp-sg13g2`, and `signoff`, the sign-off command. Only a last line of
`SIGNOFF PASS` from `signoff` is signed off. `SIGNOFF OPEN` means that every failing
item is on the pending list.

Two commands do all the set-up on a fresh machine:

- `make` builds the logic views (Icarus image for d_cosim, the routed logic through
  the stock flow with its timing, SDF run and SPICE netlist, the thermometer load of
  the converter benches, device lists) and the slice layout, and runs the main job: the whole circuit converting a
  691.4 MHz full-scale sine at the typical corner, printing its codes and SNDR.
- `make test` runs the unit tests of the measurement scripts and then `signoff run`
  on every configuration in `signoff/`.

`make model` compiles the real-number model (`model/adc_model.sv`) with its driver in
Icarus. The model bench of `adc.toml` compiles its own copy in each run folder, takes the
T/H gain, pole and third-order term, the ladder's thresholds and the whole converter's
DC thresholds from ngspice runs at its corner, and then runs the model.

`make flow` routes the logic through the stock OpenROAD flow (`flow/run.sh`, about a
minute), times it at the kit's slow and fast Liberty corners with a 5 % derate, runs the
routed netlist with SDF in Icarus and writes its SPICE netlist into `build/flow`.
`flow/sweep.sh` reruns the flow over delay-line lengths (design note 8). `make
logic-bench` and `make logic-reset` run the logic's self-checking bench and reset test
as `signoff` runs them.

`make layout` draws the comparator slice into `build/layout/slice.gds`, and `make plot`
renders it to `doc/slice_layout.png`. `make datasheet RUN="..."` writes the datasheet's
tables and curves from the last `signoff run` of `adc.toml`. `make crossings` runs the shortest bench of each
block at the crossings of the specification's ranges, outside CI.

## 5 Layout of the repository

| Folder     | Contents                                                       |
|------------|----------------------------------------------------------------|
| spice/     | one subcircuit a block, `adc_core` the analog top level        |
| rtl/       | logic, its timing constraints and synthesis script             |
| flow/      | stock-flow settings, sign-off timing, gate-level SDF run       |
| model/     | real-number model, its driver and the model bench's script     |
| bench/     | ngspice testbenches, the model bench's decks, post scripts     |
| tools/     | gate netlist writer, thermometer load, device lists, extracted-finger merge, datasheet generator |
| layout/    | slice layout script and its plot script                        |
| signoff/   | configurations, locked limits, pending list                    |
| crossings/ | configuration of the corner crossings, run outside CI          |
| doc/       | datasheet with its figures, design review and design notes     |
| tests/     | unit tests of the scripts, with their inputs in tests/cases/   |
