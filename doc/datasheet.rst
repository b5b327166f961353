.. ============================================================================
.. datasheet.rst  ample-strobe flash converter datasheet
.. ============================================================================

ample-strobe 4-bit 1.5 GS/s flash ADC
=====================================

1 Description
-------------

ample-strobe is a fully differential 4-bit flash ADC on IHP SG13G2 that
samples at 1.5 GS/s, for the baseband of an impulse-radio UWB receiver. A
switched-emitter-follower track-and-hold drives the tops of two rppd
ladders whose taps carry the held signal shifted by fixed steps, so each of
fifteen comparator slices sees the input less its own threshold. A slice
holds a cascoded preamplifier, a split-bias master-slave npn13G2 latch and a
CML-to-CMOS converter. One clock pair steers the gain tail and a second
steers the latch tail between the master and slave halves, so tracking and
regeneration currents are sized apart. A replica reference sets every tail
and ladder sink from the bench reference, so the tail current times the
load resistance tracks the rppd sheet resistance. The clock buffer drives
the T/H and the slices on one net and makes the CMOS logic clock ckl from a
converter matched to the data converters. The logic votes out single
bubbles, captures and retimes Gray code and gives binary.

The blocks and their connections are shown in the following diagram.

::

    vin ──► track_hold ──► ladder ──► 15 × slice ───────────────► adc_logic ──► code[3:0]
               ▲   ckc         ▲ vbn   ▲ ckc   (preamp, ms_latch,     ▲ ckl
    clk ──► clock_buffer ──────┴───────┴────── cml2cmos) ─────────────┘
    vref ─► bias ──► vbn, to every tail and ladder sink

2 Ports
-------

The analog top level ``adc_core`` and the logic ``adc_logic`` have the ports
given in the following table. The thermometer lines t15 to t1 and the logic
clock ckl of ``adc_core`` connect to therm[15:1] and clk of ``adc_logic``.

.. list-table::
   :header-rows: 1
   :widths: 14 10 12 64

   * - Port
     - Block
     - Direction
     - Function
   * - vinp, vinn
     - adc_core
     - input
     - differential input, 400 mV peak-to-peak at full scale, 1.65 V common mode, 50 ohm a side
   * - ckp, ckn
     - adc_core
     - input
     - sample clock, 500 mV peak-to-peak differential, 1.65 V common mode, 30 ps edges, 50 ohm a side
   * - vref
     - adc_core
     - input
     - reference, 0.500 V through 1 kohm, under 1 uA drawn
   * - vcc
     - adc_core
     - supply
     - analog supply, 2.5 V
   * - dvdd
     - adc_core
     - supply
     - converter supply, 1.2 V
   * - gnd
     - both
     - supply
     - ground
   * - t15 .. t1
     - adc_core
     - output
     - thermometer, CMOS on dvdd, comparator k high when the input is above threshold k
   * - ckl
     - adc_core
     - output
     - logic clock, CMOS on dvdd
   * - clk
     - adc_logic
     - input
     - logic clock, from ckl
   * - rst_n
     - adc_logic
     - input
     - reset, asserted low, asynchronous
   * - therm[15:1]
     - adc_logic
     - input
     - thermometer, from t15 .. t1
   * - code[3:0]
     - adc_logic
     - output
     - binary code, 0 at the bottom of the range

3 Supplies and conditions
-------------------------

The operating conditions are given in the following table. The three
corners named in every later table combine process, passives, supply and
temperature as shown.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - res, cap, HBT
     - vcc
     - dvdd
     - Temperature
   * - tt
     - tt
     - typical
     - 2.5 V
     - 1.2 V
     - 27 C
   * - slow_cold
     - ss
     - wcs
     - 2.375 V
     - 1.14 V
     - -20 C
   * - fast_hot
     - ff
     - bcs
     - 2.625 V
     - 1.26 V
     - 85 C

Rows marked with a temperature in section 5 also run their corner at the
other end of the range (-20 C or 85 C). The logic runs on its own 1.2 V
supply, whose timing is closed at the kit's slow Liberty corner (1.08 V,
125 C) and fast Liberty corner (1.32 V, -40 C).

After a 100 ns ramp of the supplies and the reference, the reference current
and the converter's supply current are within 1 % of their operating-point
values from 560 ns after the ramp starts. The startup bench shows this with
the sample clock held, reading the currents over 560 to 600 ns (bias_startup
row, section 5). Codes taken before then are not specified.

4 Timing
--------

The track-and-hold tracks while the sample clock (ckp less ckn) is high and
holds while it is low, so sample n is taken at the falling edge at n
periods. Every comparator latches at the rising edge half a period later
and passes its decision to its thermometer line through its slave latch
and converter. The logic clock ckl is made by a converter matched to the
data converters, from the sample clock's falling edge, so it rises about
half a period after the latching edge, and each thermometer bit settles
before the ckl edge that captures it.

The first register of the logic captures the thermometer on that ckl edge.
The vote and Gray encoder lie between the registers, and the Gray register
is clocked through a line of delay cells on the next ckl edge. Every code
bit passes two XOR levels after it. The code of sample n therefore changes
after the second ckl rising edge that follows its latching edge, and holds
until the code of sample n + 1 replaces it one period later.

The figures of the following tables are from the signoff run of ``adc.toml``
in the CI run of commit 8e372f7. The converter figures are from the overdrive bench with the extracted slice at 1.5 GS/s,
at the three corners and at -20 and 85 C. The logic figures are from the
flow's timing of the routed logic at the kit's Liberty corners, with the
ckl edge at the logic's clk port as the reference.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Converter, overdrive bench, -20 and 85 C
     - tt
     - slow_cold
     - fast_hot
   * - Sample clock edge at the far slice, 10 to 90 %
     - 72.2, 77.9 ps
     - 84.6, 92.3 ps
     - 60.8, 65.2 ps
   * - Decision at the thermometer line after the latching edge, 1/2 LSB after full scale
     - 150.5, 176.9 ps
     - 201.7, 209.1 ps
     - 132.7, 154.5 ps
   * - Thermometer settled ahead of the capturing ckl edge
     - 296.9 to 324.9 ps
     - 275.7 to 305.4 ps
     - 300.6 to 337.3 ps

.. list-table::
   :header-rows: 1
   :widths: 46 27 27

   * - Logic, routed, 5 % derate
     - slow Liberty corner
     - fast Liberty corner
   * - Clock latency to the capture register
     - 0.324 ns
     - 0.136 ns
   * - Clock latency to the Gray register
     - 0.933 ns
     - 0.389 ns
   * - Code change after the ckl edge that follows its capture
     - 1.356 to 1.958 ns
     - 0.568 to 0.816 ns
   * - Code valid window in each period
     - 0.065 ns
     - 0.418 ns
   * - Setup and hold slack
     - +0.035, +0.058 ns
     - +0.171, +0.024 ns

The constraints of the logic take the thermometer's change 0.28 to 0.46 ns
after a ckl edge. In the overdrive bench the changes lie 0.329 to 0.391 ns
after it, and two rows of the project's own keep them there at least 40 ps
inside the constraints (section 5). A decision that ends nearer its
threshold launches later, and one after a large overdrive earlier. With a
full-scale sine near 700 MHz the changes come closer than 40 ps to the early
end of the constraints at fast_hot and to the late end at slow_cold at 85 C,
and stay inside them. No row holds that input. A downstream register clocked
from ckl must take the code inside the valid window of its corner. The
windows of the two Liberty corners do not overlap, so the receiver's clock
must track the logic supply and temperature as ckl does.

The logic resets asynchronously while rst_n is low, and every code bit is
0 from then on. The release is timed as a path of one period on the reset
net, so the registers leave reset on the same ckl edge or the next one, and
only the first two codes after the release can be spoilt.

5 Performance
-------------

Every row of the specification and of the project's own configuration is
given in the following table with its limit and its worst figure at each
corner. A row with samples gives the worst over its mismatch seeds, and a
row with a temperature the worst over -20 and 85 C. The last column names
the netlist behind the figure: the transistor circuit with the extracted
slice, the schematic (the converter bench holds the bias and converters
alone), the real-number model, or the logic in Icarus and the flow. Rows
marked as stretch in the configuration are left out. The power budget rows
are stretch rows and are given in section 6. "no row" marks a corner at
which the row does not stand. The logic's rows stand at tt because Icarus
has no corner and the flow times the kit's slow and fast Liberty corners
itself, and their figures are the worst over both.

.. include:: datasheet_rows.rst

The benches also print design figures that no row holds. They are given in
the following table, from the same run. The thresholds figures are for
mismatch seeds 1 and 2, in that order.

.. list-table::
   :header-rows: 1
   :widths: 34 18 18 18 12

   * - Figure
     - tt
     - slow_cold
     - fast_hot
     - From
   * - Input-referred LSB (thresholds)
     - 25.17, 24.40 mV
     - 24.06, 23.45 mV
     - 26.45, 25.48 mV
     - extracted slice
   * - DNL (thresholds)
     - 0.2153, 0.2645 LSB
     - 0.1723, 0.2329 LSB
     - 0.2601, 0.3141 LSB
     - extracted slice
   * - Threshold resolution
     - 0.016, 0.018 LSB
     - 0.024, 0.025 LSB
     - 0.010, 0.011 LSB
     - extracted slice
   * - vbn ripple (thresholds)
     - 1.68, 2.37 mV
     - 1.76, 2.44 mV
     - 1.65, 2.33 mV
     - extracted slice
   * - Ladder settling spread, rms (th)
     - 0.340 mV
     - 0.517 mV
     - 0.237 mV
     - extracted slice
   * - Code quiet in each period, logic as gates (power)
     - 416 ps
     - not run
     - not run
     - extracted slice
   * - DNL and INL, 65536-sample ramp, 3 mV offsets
     - 0.332, 0.328 LSB
     - 0.340, 0.339 LSB
     - 0.325, 0.317 LSB
     - model
   * - T/H gain at DC and at 700 MHz
     - 1.066, 1.024
     - 1.085, 1.044
     - 1.038, 0.996
     - model bench, schematic
   * - T/H pole and HD3 with its load
     - 11.75 GHz, -48.56 dBc
     - 9.97 GHz, -48.37 dBc
     - 13.70 GHz, -48.49 dBc
     - model bench, schematic

The input-referred LSB moves with the corner by up to 6 % against the
nominal 25 mV, which the list of open items keeps (design note 5.12). The
thresholds are known to about 0.01 LSB against the converter's straight
line and to about 0.07 LSB absolutely (design note 4.11).

6 Power
-------

The specification budgets the converter near 45 mW. The supply power of
each block is read at the operating point at tt by the power_blocks bench,
and the logic's from the clocked power bench, and the budget lines are
compared in the following table. The CML blocks draw their tail currents
whether the clock runs or not, so the operating point holds all but the
CMOS part of the clocked power. The slices' figure holds the vcc side of
their data converters, because a slice has one vcc pin. The data converters
draw about 0.95 mW each from vcc and 0.35 mW from dvdd at tt (design note
5.21).

.. include:: datasheet_power.rst

The converter draws 75.17 mW from both rails at 1.5 GS/s at tt (66.36 mW
from vcc and 8.81 mW from dvdd, of which 2.86 mW is the logic), against the
90 mW row, but 74.7 mW against the budget of 45 mW. Every budget line is
over. The slices are over because each data converter's level shift and
steering pair take about 0.95 mW from vcc, and the T/H and clock buffer
because their followers are sized for real edges into every clock base
(design review R4). The logic is over because its 19 flip-flops, delay
lines and clock tree toggle at 1.5 GHz. The budget rows are printed and
gate nothing, and a converter inside its budget is work for after the
specification is built (design review R19).

7 Typical curves
----------------

The curves are made by ``tools/datasheet.py`` from the signoff run of
``adc.toml`` in the CI run of commit 8e372f7 (``make datasheet``), and the
layout by ``layout/plot.py`` (``make plot``).

The transfer curve of the transistor converter at tt (thresholds bench,
extracted slice, seed 1) is shown with its DNL and INL in the following
figure. The thresholds are read at the comparator inputs.

.. figure:: figures/transfer.png

   Transfer curve, DNL and INL at tt

The spectrum of a near-700 MHz full-scale sine is shown in the following
figure, from the model with 3 mV offsets and 1 ps rms jitter (4096 samples)
and from the whole transistor converter (128 samples), both at tt.

.. figure:: figures/spectrum.png

   Output spectrum at 700 MHz, model and transistors

The recovery of the extracted slice from full scale to 1/2 LSB at tt and
-20 C is shown in the following figure, with the slice's clock, its master
and slave latch outputs, its thermometer line and the logic clock.

.. figure:: figures/overdrive.png

   Overdrive recovery of the extracted slice

The drawn slice is shown in the following figure.

.. figure:: slice_layout.png

   Comparator slice layout, 159.4 by 41.0 um
