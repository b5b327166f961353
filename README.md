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
2026-12-21 (@CIRUN@). The worst figure is the one nearest its limit, and the margin is
its distance from that limit.

@TABLE@

Notes to the table:
1. Seed 1 at fast_hot has no figure, because ngspice loses the operating point of the
   whole converter there (design note 5.4). Seed 2 gave 0.2106 LSB in a `signoff sim`
   run of the same design.
2. The converter delay is the project's own row, held to 250 ps, and is missed.
3. The stretch row gates nothing. At slow_cold and 2 GHz the converter output does not
   settle within the half period.

The benches also print design figures that no row holds. They are given in the following
table, from the same run.

@DESIGN@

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
