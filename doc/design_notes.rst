.. ============================================================================
.. design_notes.rst  design failures met, with cause and fix
.. ============================================================================

Design notes
============

Each note records a failure met while designing, its cause and its fix. The
runs named are ``signoff sim`` runs of the schematic unless a note says
otherwise. Block-bench figures were taken with stand-ins for the neighbouring
blocks, which the converter benches have since replaced.

1 Track-and-hold and ladder
---------------------------

1.1 Static third harmonic of -41 dBc
   The first T/H measured -41 dBc at 700 MHz and the same at 70 MHz, so the
   fault was static. Both pairs were modulated by about 60 % of their bias,
   because the small load drops that the level chain needs left them little
   standing current. Bleed resistors from vcc now carry part of each pair's
   current past the loads, and the block bench gave -48 dBc at tt.

1.2 T/H gain of 0.82
   The hand calculation had left out the emitter resistance and the cascode
   losses. The degeneration was re-sized for a gain near 1.

1.3 Ladder settling spread of 1.6 mV rms
   At 50 ohm a segment and 0.25 mA a string, the far taps settled with a
   210 ps time constant and the spread between slices was 1.6 mV rms at tt,
   over the 1 mV budget. The segments are now 25 ohm at 0.5 mA a string,
   which keeps 12.5 mV a segment, and the follower tails were cut from 15 to
   10 units so the pull-down on each top is unchanged. The converter's th
   bench gives 0.86 mV rms at tt.

1.4 Output level 50 mV under the plan
   Two attempts to reach the plan's 0.12 V output-pair drop failed. With
   resistor bleeds the third harmonic rose to -40 dBc, because the bleed takes
   signal current when the cascode runs at low current. With a PMOS bleed the
   level was right, but at full scale plus 10 % the cascode cut off and the
   output transistor reached 1.38 V collector to emitter at 2.5 V, which would
   pass 1.5 V at 2.625 V. The 0.17 V drop was kept, so the ladder top sits
   45 to 65 mV under the plan's table. The lowest tail VDS stays above 0.25 V.

2 Comparator slice
------------------

2.1 Converter delay of 520 to 650 ps
   The first four CML-to-CMOS converters were too slow. A thick PMOS pair
   steers poorly with 330 mV, the followers were too weak for its gate
   capacitance, and a pair with its sources at vcc and no tail kept the off
   side conducting because VBE is close to the PMOS threshold. The converter
   now crosses from the 2.5 V side only through a resistor, with an edge
   capacitor across it and cross-coupled thin-oxide loads. The delay is
   313 ps at tt in the overdrive bench.

2.2 Offset sigma of 2.9 mV
   With one master gain-pair instance a side and 790 ohm preamp loads, 23
   seeds gave 2.9 mV. The master gain pair now has two instances a side and
   the preamp loads are 1 kohm, which gave 2.11 mV over 30 seeds at tt.

2.3 Operating point lost in 5 to 10 of 30 mismatch samples
   NaN appeared at vbn in the first iterations. Node sets on vbn and on the
   latch outputs made all 30 seeds converge.

2.4 Converter latched under mismatch
   The first converters loaded their voltage-to-current stage with diodes and
   a cross-coupled pair of the same width, which cancels the diode
   conductance and sits at the edge of a latch. In one mismatch sample of the
   offset bench the logic clock converter latched, its inner node reached
   only 0.87 V and the logic clock stayed low. The same converter in the
   converter-alone bench failed 6 of 30 seeds at tt. A cross-coupled pair at
   half width still failed 5 of 30. The converter now has no positive
   feedback at all: degenerated thin-oxide diodes feed a current comparator
   on dvdd, 4.8 sigma of threshold margin by hand calculation, and 30 of 30
   seeds pass at tt. One of 10 seeds at slow_cold still stops the logic clock
   after two cycles, and at 2 GHz and slow_cold the logic clock converter
   cannot follow a 250 ps half period. Both are open items.

2.5 Converter delay of 277 to 355 ps at the corner crossings
   The converter built around the thick-oxide PMOS steering pair missed the
   250 ps of the converter_delay row at every crossing of the corner-crossing run
   (design review, section 3), from 277.5 ps at fast_hot_low to 355.1 ps at
   slow_cold, with no edge stuck. A rerun of the converter bench that saved
   the inner nodes of the data converter split the delay after the input
   crossing as in the following table. The worst of both edges is given.

   .. list-table::
      :header-rows: 1

      * - Crossing
        - Gates cross
        - db at mid-swing
        - y at dvdd/2
        - out at dvdd/2
        - db 10-90 %
      * - slow_cold
        - 29 ps
        - 110 ps
        - 240 ps
        - 355 ps
        - 334 ps
      * - fast_hot_low
        - 25 ps
        - 103 ps
        - 210 ps
        - 277 ps
        - 289 ps
      * - slow_devices_fast_passives
        - 23 ps
        - 92 ps
        - 223 ps
        - 327 ps
        - 291 ps
      * - fast_devices_slow_passives
        - 31 ps
        - 123 ps
        - 221 ps
        - 291 ps
        - 311 ps

   The level shift and the pair are fast. The delay is set by db, which has
   only its 11.7 kohm rppd load and swings 0.25 to 0.97 V with a 10-90 % time
   of 270 to 330 ps, about half a period, so its time constant is near 140 ps.
   The first inverter then switches on a slow edge and takes 100 to 140 ps
   from db at mid-swing to y at dvdd/2, and the second inverter adds 65 to
   115 ps at 1.14 V. Slow passives add 14 to 28 ps through the higher load
   resistance. The fix proposed is to halve the load resistance and double
   the tail current, which halves the time constant of db and keeps its
   levels if the pair is widened to steer the same share of the larger
   tail. That costs about 0.1 mA more from vcc in each of the sixteen
   converters, and more gate charge from the followers, so the gate delay
   must be checked again.

3 Bias and clock buffer
-----------------------

3.1 Amplifier output out of range
   Driving a PMOS gate directly, the amplifier output had to sit above its
   own input pair's tail at fast_hot. It now drives an NMOS into a PMOS
   mirror, so its output sits near 0.9 V.

3.2 Slow start-up
   With 2 pF of compensation the amplifier slewed its output slowly and the
   first start-up run had 0.79 % error after 600 ns. The compensation is now
   1.2 pF.

3.3 Operating point of bias and clock buffer together
   From all-zero guesses the PMOS copies start fully on, every tail runs at
   many times its current and the HBT self-heating model returns NaN. A node
   set on the mirror gate and a 1 kohm feed to the cascode base line, which
   had been tied to the rail, cured it.

3.4 Logic clock stuck low at slow_cold
   The first converter did not toggle at slow_cold. The converter of note 2.1
   toggles at every corner.

4 Converter
-----------

4.1 Decisions read a cycle late
   The first thresholds run read each decision at 0.75 of a period after its
   latching edge. The slice takes about 0.8 of a period at tt from the edge to
   its CMOS output, so the reading paired each decision with the previous
   cycle and the interpolation failed. Decisions and output codes are now
   read at the logic clock edge that captures them, which follows the
   converters' own delay at every corner.

4.2 Master output read too early
   Read 5 ps after the latching edge, the master output of one comparator
   was +0.5 mV in a cycle that decided 0. In the first picoseconds the gain
   pair is still partly on and the latch pair's offset has not acted. The
   threshold method then read the master 15 ps after the edge, and the same
   run gave a DNL of 0.025 to 0.036 LSB for readings from 10 to 25 ps. At
   20 ps one mismatch sample of the offset bench still read a sign against
   its decision, so both benches now read the master 40 ps after the edge,
   where every cycle's sign agrees with its decision.

4.3 Operating point of the whole converter
   The power, start-up and stress benches lost the operating point. The first
   direct Newton iteration drives the HBT self-heating model to NaN ("the
   temperature limiting function received NaN"), the clock buffer's input
   pair and the T/H input pair being the first to see the bench levels on
   unbiased nodes, and gmin and source stepping then fail from the poisoned
   state. Node sets on the thermal nodes and on the clock buffer did not
   help. Skipping the direct iteration (noopiter) and allowing 500 iterations
   found the operating point of the stress bench at slow_cold, 2.625 V and
   -20 C, which had failed before, and these options now apply to every run.
   The stress bench still loses the operating point at 2.625 V and 85 C at
   slow_cold and fast_hot, and the power bench with the logic as gates loses
   it at tt. Those runs are open items or start from zero (note 4.5). The
   same options cost two runs that had passed: in the CI run the stress bench
   lost the operating point at tt and -20 C, and the start-up bench at tt did
   not finish its operating point within eight minutes. Notes 4.7 and 4.8
   give the cures that followed.

4.4 Start-up from partly powered bench sources
   With only the rails ramped, the clock and input sources forward-biased the
   HBTs at zero supply and the first time point diverged. Every bench source
   now ramps with the rails.

4.5 Converter dead after a 100 ns power-up
   A power-up of 100 ns with the clock held, tried for every converter bench
   in place of the operating point, left the clock buffer's tails off: its
   loads sat at vcc and the clock never reached the slices. The reference
   amplifier slews its 1.2 pF compensation capacitor with 10 uA, so the
   reference takes about 300 ns to start and settle at tt, and the start-up
   bench still shows 0.63 % error after 600 ns at slow_cold. The benches went
   back to the operating point (note 4.3). Only the power bench, whose
   operating point is lost with the logic as gates, powers up from zero, with
   the clock held for 450 ns. Its power figure is voided unless the logic
   clock runs and the code moves in the measured window, because the first
   power-up run printed 4.3 mW from a dead converter. With a 50 ps step limit
   the run stopped at the first clock edge (timestep too small in a
   converter's input follower), and with 5 ps it had not finished after 25
   minutes, so the power row was open. The power bench now starts from the
   operating point as well (note 4.8).

4.6 End thresholds outside the ramp
   With a ±200 mV threshold ramp, comparator 1 or 15 never flipped in one
   seed at tt and at fast_hot. The T/H gain is 0.95 at fast_hot and one
   mismatch seed shows about 20 mV of T/H offset, which move the end
   thresholds (±175 mV nominal) close to or past ±200 mV. The ramp now spans
   ±240 mV in 96 cycles, 5 mV a cycle.

4.7 Operating point lost at fast_hot and at 85 C
   The direct iteration skipped (note 4.3) still left gmin stepping to
   meet NaN from the HBT self-heating model at fast_hot, and at 2.625 V and
   85 C. A 1 nS shunt from every node to ground (the solver option rshunt,
   1 Gohm) now applies to every run. It found the operating point of the
   start-up bench at every corner and of the stress bench at tt and -20 C,
   which had failed under noopiter alone. The shunt draws under 3 nA from
   any node, far below every branch current of the converter. The stress
   bench at tt, 2.625 V and 85 C still loses the operating point. With the
   self-heating switched off (selft=0) in every HBT the operating point of
   that run was found. Kept only in the T/H, or only in the slices, it was
   found too. Kept only in the clock buffer, or everywhere except the clock
   buffer, gmin and source stepping failed (those two runs were stopped in
   the transient operating point), so no one block carries the fault. That
   row is an open item.

4.8 Power bench operating point with the logic as gates
   With the logic's gates on dvdd the operating point of the whole
   converter was not found, with or without the shunt, and the power-up
   from zero of note 4.5 took over 30 minutes. The logic now has a supply
   source of its own that sits at 0 V in the operating point and ramps to
   dvdd over the first period, with reset held. The converter starts from
   its operating point and the logic from all nodes at 0 V. Both dvdd
   sources enter the power figure. The first run of this deck printed no
   figure, because ngspice read the comparison ``>`` in a ``let`` line as an
   output redirection. The deck uses ``gt``.

4.9 Longer time steps
   The whole-converter benches step at most 5 ps, which sets most of their
   run time. A 20 ps limit cut the transient iterations of a 16-cycle
   stress run by half, but stopped the th, thresholds, sine and power
   benches at tt with "timestep too small" at the clock buffer's input
   pair or cascode, within the first period or after up to 58 ns. In the
   th bench a 10 ps limit failed the same way, with and without gear
   integration, and so did the 20 ps limit with gear integration, 40
   iterations a time point, or a tighter truncation-error tolerance. The
   benches keep the 5 ps limit.

4.10 Master reading against its decision
   In mismatch seed 2 at tt, comparator 9 read +11.6 mV on the master 40 ps
   after its latching edge and then decided 0, in the cycle before its
   decision flip, so the thresholds script found no zero crossing and the
   DNL row had no figure. The input of that cycle lay inside the latch's
   metastable window. The other cycles beside each flip read 0.05 to
   0.29 V at that instant,
   because a 5 mV ramp step already drives the master near its full swing,
   so each threshold is resolved to its 5 mV bracket and mostly by the
   decision flip. A reading against its decision under a tenth of the
   other cycle's reading now counts as zero, which puts the threshold at
   that cycle's input. A larger one is still an error. The run gave
   0.209 LSB.

4.11 Thresholds resolved only to the ramp step
   The thresholds bench read each master 40 ps after its latching edge,
   where it has begun to regenerate, so each threshold was resolved to its
   5 mV bracket and the rule of note 4.10 hid what happened in a cycle
   inside the metastable window. The bench took 13.9 to 15.0 minutes a run
   in CI. It now runs 48 cycles at 10 mV over the same span of 480 mV and
   reads the master 5 ps before the latching edge, where it still tracks
   the held input at 10.5 to 12.2 mV a mV at fast_hot, 14.1 to 16.9 at tt
   and 16.5 to 20.9 at slow_cold. Each threshold is the master's zero
   crossing, interpolated between the two cycles that bracket it, and the
   rule of note 4.10 is gone. A cycle whose master reading disagrees with
   its decision is counted and printed (``master_disagreements``), and a
   zero crossing more than one cycle from the decision flip is an error.
   Each run also prints ``resolution_lsb``, the largest distance of a
   threshold from the zero of a cubic or quadratic through the cycles
   beside its bracket.

   The runs of ``signoff sim signoff/adc.toml thresholds --corner CORNER
   -j 2`` on commit 63dcd1e found every operating point and gave the
   following figures for seeds 1 and 2, against 0.2824 and 0.1883 LSB at
   tt, 0.2411 and 0.1965 at slow_cold and 0.3215 and 0.2319 at fast_hot in
   the CI run of commit 539ed03.

   =========  ================  ==============  =============  ===============
   Corner     DNL (LSB)         LSB (mV)        Disagreements  resolution_lsb
   =========  ================  ==============  =============  ===============
   tt         0.2735, 0.1819    25.57, 25.82    2, 0           0.016, 0.016
   slow_cold  0.2425, 0.1632    24.38, 24.65    0, 0           0.023, 0.023
   fast_hot   0.3212, 0.2176    26.97, 27.16    1, 0           0.010, 0.009
   =========  ================  ==============  =============  ===============

   The three disagreements were master readings of +6.2 mV (tt, seed 1,
   comparator 7), +0.8 mV (tt, seed 1, comparator 15) and +11.3 mV
   (fast_hot, seed 1, comparator 15) in cycles that decided 0. Before the
   edge the master does not yet carry the offset of its own latch pair.

   A ramp of twice the density (``--at cycles=96``, 5 mV a cycle) was run
   once at tt for both seeds. Every threshold came out 0.51 to 1.63 mV
   lower than with 48 cycles, so a single threshold moved by up to
   0.064 LSB. The change is an offset of 0.63 mV and a gain of 0.3 % along
   the comparators (a straight-line fit gives -0.63 mV and -0.074 mV a
   comparator), and each threshold's distance from that line moved by at
   most 0.19 mV (0.007 LSB), so the DNL moved by at most 0.0016 LSB and
   the LSB by 0.08 mV. The master 5 ps before the edge still carries about
   a fifth of the previous cycle's step, which shifts the whole transfer
   curve in proportion to the ramp step. One ramp cannot tell that shift
   from a real offset, so ``resolution_lsb`` does not bound it, and a test
   that fails for this reason stays in as a listed miss. Each threshold is
   known to 0.01 LSB against the converter's straight line, and its
   absolute position to about 0.07 LSB. The model bench measures the
   absolute thresholds with no ramp (note 7.3).

   Two traps were met on the way. Python's argument parser takes
   ``--delay -5e-12`` for an option, so the first six runs printed no
   DNL, and the configuration now writes ``--delay=-5e-12``. A voltage
   source that put the cycle count on a node lost the operating point of
   fast_hot, seed 1, with every stepping method, and the same deck without
   it found the point. The count reaches the post script as
   ``${SIGNOFF_CYCLES:-48}`` instead.

4.12 Code read in a glitch of the logic as gates
   The power bench checked only that ckl ran and that code0 moved. It now
   reads every thermometer bit and code bit once a logic clock period, each
   at the middle of the widest gap between that bus's changes, and compares
   each code with the code that the vote and encoder give for the
   thermometer before it (``bench/post/capture.py``). On the synthesised
   netlist of the first landing, whose Gray-to-binary conversion was three
   XORs in series after the retiming register, the code bits changed at
   phases spread over 59 to 647 ps after the ckl edge at tt, the widest
   quiet gap was 86 ps, and code0 stood at 0.874 V in that gap in two of
   the cycles, so the check failed before it counted a code. The XORs are
   now two kit XOR levels placed by hand on every code bit (review R16),
   and the netlist is the routed one.

4.13 Supply probes slowed the power transient
   Reading the supply current of each block needs a probe on its supply
   pins, and ngspice's probes reach only instances at the top level. With
   the blocks of adc_core placed one by one in the power bench and 37
   probes on their vcc and dvdd pins, the 26-period transient at tt had
   taken 11.7 minutes of CPU when it was stopped, against 3.0 minutes for
   the same deck without the probes. The probes now sit in a bench of their
   own (``bench/power_blocks.sp``) that finds the operating point only, in
   31 s, and the power bench keeps the clocked total, the logic and the
   code check. The CML blocks draw their tail currents whether the clock
   runs or not. A test holds the bench's connections to those of adc_core.

5 Corners, mismatch and layout
------------------------------

5.1 Latch swing near its maximum at fast_hot
   With six tail units the latched levels reached 341.6 mV at fast_hot
   against the 350 mV maximum, while the tracking levels from the five-unit
   gain tail sat at 271 mV at slow_cold. The latch tail is now six units at
   0.94 of the unit width (0.28 mA), which centres the two phases in the
   window. The replica pair of the logic clock converter takes the same
   tail, so its levels still match the slave's. The overdrive bench at
   fast_hot gave 283.1 to 321.9 mV at -20 and 85 C and at tt 277.1 to
   316.0 mV, with no wrong decision at 1.5 and 2 GHz (``signoff sim
   signoff/adc.toml overdrive``, 2026-12-21).

5.2 Converter delay of 381 to 461 ps at slow_cold
   The converter of note 2.4 turned the input swing into a difference of a
   few microamps and compared it in thin-oxide diodes and a current mirror,
   whose gates charge slowly from such small currents. Over 30 seeds its
   delay was 381 to 461 ps at slow_cold, and one of 10 seeds stopped the
   logic clock there. The converter now shifts each input down two VBE, one
   emitter follower and one HBT diode bypassed by 20 fF, onto a one-unit
   sink, and drives a thick-oxide PMOS pair whose 103 uA tail goes into
   11.7 kohm rppd loads to ground. One drain drives two thin-oxide inverters
   on dvdd. At slow_cold the 0.29 V of gate difference steers 79 % of the
   tail, so the drain swings from 0.27 to 0.95 V around a first-inverter
   threshold of 0.59 V. Steering 97 % would take a 32 um pair, whose gate
   the followers cannot move in time. The converter draws 202 uA from vcc
   in the operating point of the converter bench at slow_cold.

   The following table gives the converter bench over 30 mismatch seeds,
   from ``signoff sim signoff/adc.toml converter --corner CORNER --samples 30``.

   =========  ===========  ==============
   Corner     Stuck edges  Delay (ps)
   =========  ===========  ==============
   tt         0            286 to 334
   slow_cold  0            351 to 412
   fast_hot   0            272 to 331
   =========  ===========  ==============

   The delay still misses the 250 ps row, which stays open. At fast_hot it
   is longer than the old converter's 237 to 271 ps.

   In the overdrive bench (``signoff sim signoff/adc.toml overdrive``, once
   at slow_cold and once at fast_hot, without mismatch) every decision at
   1.5 GHz was right at both temperatures. The decision delay was 485 ps at
   -20 C and 562 ps at 85 C at slow_cold, and 299 and 387 ps at fast_hot.
   At 2 GHz and slow_cold the stretch row failed, with 12 wrong decisions at
   -20 C and no capture edge found at 85 C.

5.3 Operating point at tt, 2.625 V and 85 C
   The stress run at tt, 2.625 V and 85 C still lost its operating point
   with the shunt of note 4.7. Gmin stepping met NaN from the HBT
   self-heating and OSDI warnings that rppd bodies exceeded vmax, and source
   stepping failed after it. Self-heating was switched off (selft=0) in
   subsets of the HBTs, one stress run each. Off in the clock buffer and
   the T/H, the point was still lost. Off in the clock buffer and in the
   CML-to-CMOS converter's followers, it was found (VCE 1.148 V). The old
   converter hung each follower on a 34 kohm rppd from 1.7 V, the resistor
   that the warnings named. With the converter of note 5.2, whose
   followers feed HBT diodes and thick-oxide sinks, the point was found
   with self-heating kept in every HBT: VCE 1.145 V at 85 C and 1.171 V at
   -20 C (``signoff sim signoff/adc.toml stress --corner tt``, schematic
   slice), and 1.145 V and 1.168 V with the extracted slice, self-heating
   kept. Note 5.8 later switches it off in the clock buffer alone.

5.4 Operating point of the thresholds bench at fast_hot, seed 1
   With the converter of note 5.2 and the schematic slice, seed 1 at
   fast_hot still lost its operating point in the same way. Op-only runs
   of that deck with selft=0 in the clock buffer alone, in the converters
   alone, in the T/H alone, in the slices alone and in every HBT failed as
   well. With every HBT cold the ladder's rppd segments reported vmax and
   jmax warnings in gmin stepping instead of NaN, so self-heating is not
   the only trigger. With the extracted slice the same seed's operating
   point was found by true gmin stepping in 263 s.

5.5 Run time
   The operating point of a whole-converter run takes 100 s at tt and 180
   to 260 s at fast_hot, because dynamic gmin stepping fails after many
   iterations and true gmin stepping then finds the point. With 100
   iterations a step in place of 500 the operating point of the th bench at
   tt took 26 s and of the ramp bench at fast_hot 36 s. In the thresholds
   bench at fast_hot, seed 1, gmin and source stepping then failed with 100
   and with 200 iterations (the transient operating point that ngspice
   tries next was stopped after several minutes), so the limit stays at
   500. A 20 ps step limit with
   self-heating off in the clock buffer and the T/H failed at 6.4 ns with
   "timestep too small" at the clock buffer's input pair, as in note 4.9.
   A bench clock built from its first, third and fifth harmonics, with no
   corner for the step control to land on, started at its crossing point
   and lost the operating point. Self-heating off in every HBT cut the th
   bench at tt from 488 to 455 s of CPU and moved hd3 by 0.1 dB, but it
   was kept outside the clock buffer (notes 5.3 and 5.8).

5.6 Operating point lost at the hot corner crossings
   In the corner-crossing run (design review, section 3) ngspice found no
   operating point of the whole converter at fast_hot_low (ff, 2.375 V,
   85 C) in the th, bias_loop and start-up benches, and none at
   fast_devices_slow_passives (ff, 2.625 V, 85 C) in the bias_loop and
   start-up benches. Each run meets NaN from the HBT self-heating model in
   dynamic gmin stepping, true gmin and source stepping then fail, and the
   transient operating point stops with a time step too small at the clock
   buffer's input transistor (xclock.xq1). Which benches fail moves with
   unrelated edits. With the earlier converter the th and stress benches lost
   the point at fast_devices_slow_passives as well, the start-up bench found
   it at fast_hot_low, and the bias_loop bench found it at
   slow_devices_fast_passives in under a minute, where it now takes four.

   No headroom is lost. With self-heating switched off in every HBT the
   operating point of both crossings was found in about two minutes of CPU.
   Its lowest tail VDS is 0.548 V (the T/H output pair at 2.375 V), the
   highest VBC of any HBT is 0.33 V (the replica cascode of the clock
   buffer), and every conducting HBT has at least 0.42 V of VCE. The same
   change gave HD3 of -49.12 dBc and 69.6 deg of phase margin at
   fast_hot_low, and 1.146 V of VCE at fast_devices_slow_passives, with the
   earlier converter. Heat is not the trigger either. The fast_hot_low
   corner loses the point the same way at 27 C (the first point of a DC
   temperature sweep) and with dvdd at 1.26 V, and node sets on all 1,733
   nodes from the point found without self-heating did not help. With
   self-heating kept only on the clock buffer's output followers (XQ5 and
   XQ6, 1.25 mA each), or only on the T/H's ladder followers (XQ17 and XQ18,
   1 mA each), gmin stepping still met NaN.

   The fix proposed is to switch self-heating off (selft=0) on every HBT of
   the converter, through a parameter that the benches set, because no
   setting of the solver was found that gets past the NaN. By hand every
   HBT stays under about 1.3 mW, and the heat rise of the hottest (the clock
   buffer's Nx=2 followers) is near 8 K by the model's thermal resistance.
   At slow_cold and fast_hot_low, where both runs complete, switching it off
   moved HD3 by 0.09 dB, the latch swing by 0.24 mV, the slice delay by
   0.25 ps, the clock edge by 0.24 ps and the phase margin by less than
   0.001 deg. The start-up error at slow_cold moved from 0.97 % to 0.95 %,
   more than a tenth of that row's margin, so the start-up margin must be
   restored before the change is made.

5.7 Start-up error of 1.04 % at slow_cold
   With the converter of note 5.2 the start-up bench at slow_cold read
   1.04 % in CI, against 0.62 % before. A 2 us run of the same deck showed
   vbn 1.5 mV under its operating point at 600 ns and settled by 1 us, the
   same with self-heating off in every HBT, so the slow part was not
   thermal. The reference amplifier's output ctl slewed its 1 V on the
   1.2 pF compensation capacitor with 5 uA from 100 to 400 ns, and only
   then did vr and vbn rise. The capacitor is now 0.6 pF. The start-up
   error is 0.046 % at slow_cold and 0.0013 % at fast_hot, and the phase
   margin 55.8 deg at tt, 59.1 deg at slow_cold and 52.5 deg at fast_hot
   (``signoff sim`` of the startup and bias_loop benches at each corner).

5.8 Offset seed and start-up at fast_hot without an operating point
   In CI the offset bench lost its operating point in seed 12 at tt, and
   the start-up bench at fast_hot did not find it within its 8 minutes,
   both after NaN from the self-heating model in gmin stepping and, in the
   offset run, vmax warnings from the clock buffer's cascode-base and
   replica-load resistors. With self-heating switched off in the clock
   buffer's ten HBTs, the same offset deck found its point by dynamic gmin
   stepping in 93 s, and the start-up run at fast_hot found it too.
   Self-heating stays on in the T/H, the slices and their converters, so
   only the clock buffer's static levels lose their few millivolts of
   thermal VBE shift. With this change the stress run at tt, 2.625 V and
   85 C, which had found its point with self-heating on everywhere, lost
   it again in CI with the same NaN, so the vce_max row is open at that
   corner. Which runs find the operating point moves with every change to
   the netlist, and none of the changes tried finds it in all of them.

   Two CI runs of 2026-12-21 differ in this change, the start-up fixes of
   note 5.7 and the thresholds bench's save list of note 6.6, so the rows
   that the other two leave alone show what dropping the clock buffer's
   self-heating moved. They are given in the
   following table, as the worst figure of each row over its corners.

   ===========  ==============  ==============  ===============
   Row          Self-heating    Switched off    Tenth of margin
   ===========  ==============  ==============  ===============
   sine_sndr    25.59 dB        25.59 dB        0.36 dB
   power        59.255 mW       59.240 mW       3.1 mW
   latch_swing  271.36 mV       271.18 mV       2.1 mV
   th_hd3       -47.77 dBc      -47.74 dBc      1.8 dB
   vce_max      1.175 V         1.175 V         0.033 V
   ramp         16 codes, 0     16 codes, 0     none
   overdrive    0 wrong         0 wrong         none
   ===========  ==============  ==============  ===============

   The offset sigma was 2.185 mV over the 29 seeds that ran with
   self-heating and 2.180 mV over all 30 without. The start-up error at
   slow_cold, with the old compensation capacitor, moved from 1.040 % to
   1.046 % (``signoff sim``), against a tenth of the margin that the row
   has now of 0.095 %. The bias loop was not compared.

5.9 Converter delay of 351 to 412 ps at slow_cold
   The converter of note 5.2 missed the 250 ps of the converter_delay row at
   both of its corners, with 351 to 412 ps at slow_cold and 272 to 331 ps at
   fast_hot over 30 seeds. Its pair drives 11.7 kohm loads, so the drain
   that feeds the inverters moves with a time constant near 140 ps, and at
   fast_hot the first inverter's threshold sits at three quarters of that
   swing, which made its two edges 160 ps apart.

   The converter now compares the pair's two drain currents on dvdd. Each
   drain goes into a thin-oxide NMOS diode, which holds it between 0.80 and
   1.04 V at slow_cold. The db current is mirrored 1:3 to pull the node x
   down, and the da current is mirrored 1:3 into a PMOS diode and from there
   1:1.8 to pull x up. x therefore switches where the two currents cross,
   whatever the level of either, and swings between the rails into one
   inverter that drives the output. A 0.3-unit bleed on each drain takes the
   first 15 uA, so the mirrors copy only the current above it. The pair has
   the kit's shortest thick-oxide length (0.4 um), the tail is 145 uA and
   each follower sink is two units (88 uA) at slow_cold.

   The attempts are given in the following table. A single figure is the
   worse edge of the data converter in the converter bench deck of seed 1,
   with the converter replaced and run directly in ngspice. A range is the
   bench's own figure, data and clock converters, over the seeds named.

   .. list-table::
      :header-rows: 1

      * - Change
        - slow_cold (ps)
        - fast_hot (ps)
      * - Loads halved, tail doubled, pair 12 um wide (note 2.5)
        - 364
        - 309
      * - Second inverter 1.5/3 um on the old converter
        - 422
        - 356
      * - Diode loads, mirrored currents, two inverters
        - 353
        - 236
      * - Feedback resistor around the first inverter
        - 436 to 521
        - 183 to 192
      * - Mirrored current into an rppd load on dvdd
        - 419 to 764
        - 259 to 689
      * - HBT pair with folded thick-oxide PMOS cascodes
        - 307
        - 300
      * - Mirrored currents, three inverters
        - 431
        - 276
      * - Mirrored currents, one inverter
        - 266
        - 242
      * - As above, 0.4 um pair, mirrors re-sized, tail and sinks of
          note 5.2, 10 seeds
        - 231 to 261
        -
      * - Mirrors 0.2 and 0.26 um long, tail 26 um, 10 seeds
        - 265 to 349
        -
      * - Tail 26 um, sinks 1.5 units, bleeds, 30 seeds
        - 201 to 253
        -

   Two inverters after x took 93 to 125 ps at slow_cold into a register input
   and 10 fF even from a 30 ps edge, against 37 to 40 ps for the one inverter
   now used. With a feedback resistor the first inverter sits near its
   threshold, where a thin-oxide NMOS carries only 11 uA per um at slow_cold,
   and its gain fell below one. The folded cascode's source node, loaded by
   the thick-oxide gate, crossed its mid-swing 68 to 75 ps after the input.
   Without bleeds the delay was the same (200 to 226 ps over 10 seeds) and the
   dvdd current at tt was 326 uA against 260 uA.

   The spread comes from the balance between the two current paths. In the
   worst of the 30 seeds at slow_cold with the 26 um tail, switching off
   mismatch (mm_ok=0) in the da diode alone took 37 ps off the delay, and in
   one pair transistor 21 ps. Longer mirrors did not narrow the spread and
   slowed every edge, so the margin was bought with current instead. Over 10
   seeds a tail 4 um wider took 10 ps off the worst seed, and half a unit more
   in each sink 5 ps.

   The following table gives the converter bench over 30 mismatch seeds,
   from ``signoff sim signoff/adc.toml converter --corner CORNER --samples 30``.

   =========  ===========  ==============
   Corner     Stuck edges  Delay (ps)
   =========  ===========  ==============
   tt         0            170 to 227
   slow_cold  0            197 to 238
   fast_hot   0            164 to 226
   =========  ===========  ==============

   The converter draws more than before. The currents of one converter,
   averaged over four toggling periods of the data converter in the tt deck
   of the converter bench, are given in the following table.

   ======  ==========  ==========
   Rail    Note 5.2    Now
   ======  ==========  ==========
   vcc     214 uA      365 uA
   dvdd    19 uA       311 uA
   ======  ==========  ==========

   For sixteen converters that is about 12 mW more than before, by hand,
   against the 90 mW of the power row and the 59 mW it reads now. The power
   bench was not run.

   In the overdrive bench with the extracted slice (``signoff sim
   signoff/adc.toml overdrive``, once at slow_cold and once at fast_hot) every
   decision was right at 1.5 and at 2 GHz, and the latch swing was 271.2 to
   322.2 mV. At slow_cold the decision delay at 1.5 GHz was 284 ps at -20 C
   and 326 ps at 85 C, against 485 and 562 ps with the converter of note 5.2.
   At fast_hot it was 209 and 243 ps, against 299 and 387 ps.

5.10 Spacings in the new converter
   The first drawing of the converter of note 5.9 broke two rules. The two
   bleed units stood 1.0 um apart on the tail row, so their thick gate oxide
   frames fell under the 0.86 um of TGO.e, and the three PMOS stood 0.39 um
   apart, under the pSD spacing of pSD.b. The bleeds now stand 3.3 um apart
   and clear of the mirror reference, and the PMOS pitch is 1.7 um. In the
   same drawing the right column had moved 1.5 um inwards, so the gnd drop
   of the comparator landed on a drain of the follower sink, which LVS
   reported as gp and gn on gnd. The column is back at its place, and
   ``signoff run signoff/slice.toml`` passes DRC and LVS.

5.11 Ladder settling spread of 1.65 mV rms at slow_cold
   Fed at the top alone, each string settled its far taps with a time
   constant near 150 ps, and the th bench gave a settling spread of
   1.651 mV rms at slow_cold and 1.163 mV at tt, over the 1 mV budget.
   Each string is now also fed at tap 8. A second follower per side
   (Nx=2 at 0.5 mA, the same current density as the Nx=4 ladder follower
   at 1 mA) takes its base from the same T/H output node and drives a copy
   of the top strap and of segments 1 to 7, which ends at tap 8 on a sink
   of its own of 10 units. The copy drops what the string drops from the
   top to tap 8, so no DC current flows between the two feeds. The feed
   adds 1.05 mA on vcc at tt (2.6 mW), 0.95 mA at slow_cold and 1.16 mA at
   fast_hot, from operating points of the T/H, ladder and preamplifiers
   with and without it.

   The following table gives the th bench before and after the change
   (``signoff sim signoff/adc.toml th --corner CORNER -j 1``). Every run
   found its operating point.

   =========  ===============  ==============  ============
   Corner     Spread before    Spread after    hd3 after
   =========  ===============  ==============  ============
   tt         1.163 mV         0.320 mV        -48.01 dBc
   slow_cold  1.651 mV         0.501 mV        -47.61 dBc
   fast_hot   0.786 mV         0.219 mV        -48.11 dBc
   =========  ===============  ==============  ============

   The DC tap levels were taken from a DC sweep of the T/H, ladder and
   fifteen preamplifiers in track mode. Without mismatch the feed raised
   the segment drops above tap 8 by 0.02 mV and the top threshold
   difference by 0.14 mV at every corner, so tap 8 sits 0.14 mV under the
   string's own level. The segment drop itself is 12.68, 13.03 and
   13.34 mV at slow_cold, tt and fast_hot against the design value of
   12.5 mV (25 ohm times 0.5 mA), with or without the feed. With mismatch,
   the same netlist with the feed joined to tap 8 and with it left open
   was compared, so both draw the same devices. Over seeds 1 to 3 at tt
   and seeds 1 and 2 at slow_cold and fast_hot the feed moved the
   differential tap levels by 1.7 to 4.8 mV, largest at and below tap 8,
   where the string follows tap 8 as a whole. Code widths moved by at
   most 0.62 mV (0.025 LSB). Most of the shift is the VBE mismatch
   between the two followers of a side, of which tap 8 takes about half.

5.12 Input-referred LSB of 24.3 to 27.4 mV over corners
   The thresholds bench gave an average threshold step of 24.27 and
   25.01 mV at slow_cold, 25.36 and 26.07 mV at tt, and 27.35 mV at
   fast_hot (seed 2) against the specification's 25 mV. Two causes add up.
   The T/H gain near zero input falls from 1.084 at slow_cold to 1.065 at
   tt and 1.037 at fast_hot, because the emitter resistance of its two
   degenerated pairs (Vt/I, with I times R fixed) grows with temperature
   against their rppd. The stage gains were 0.764, 0.759 and 0.750 for the
   input pair and 1.434, 1.418 and 1.399 for the output pair, and the
   followers stayed at 0.995. The segment drop also rises from 12.68 to
   13.34 mV, so the ladder does not hold I times R as the replica does.
   The likely cause is the end resistance of the short segments, which the
   corner models leave fixed while the sheet resistance moves, but it was
   not separated from the sinks' drain voltage. A DC sweep of the T/H,
   ladder and preamplifiers in track mode gives an LSB of 23.90, 25.01
   and 26.29 mV at slow_cold, tt and fast_hot, and mismatch moves it by
   several percent (24.86 to 26.19 mV at tt over seeds 1 to 3).

   Two attempts made the ladder sinks follow the T/H gain. Each replaced
   the sinks' copy of vbn with a reference in the ladder: two vbn units
   into a PMOS diode, a PMOS copy into a sink diode, less the collector
   current of a delta-VBE pair (2 against 16 instances fed with 100 uA) on
   an rppd emitter resistor. That current grows with temperature and is
   set by rppd, so the step falls with temperature and keeps its I times R
   tracking. The figures in the following table are the DC-sweep LSB.

   =======================================  =========  ========  =========
   Sink reference                           slow_cold  tt        fast_hot
   =======================================  =========  ========  =========
   copy of vbn, as built                    23.90 mV   25.01 mV  26.29 mV
   72.5 uA less delta-VBE over 5.17 kohm    24.77 mV   25.13 mV  25.23 mV
   80 uA less delta-VBE over 3.4 kohm       24.34 mV   24.32 mV  23.94 mV
   =======================================  =========  ========  =========

   The second attempt was aimed at a DC-sweep LSB near 24.3 mV, on the
   assumption that the bench reads about 3 % above the DC sweep. On the
   thresholds bench at fast_hot (``signoff sim signoff/adc.toml thresholds
   --corner fast_hot -j 2``) it gave 23.35 and 24.48 mV for seeds 1 and 2,
   with a DNL of 0.264 and 0.190 LSB, and both seeds found their operating
   point. The correction overshoots at fast_hot, because the bench reads
   less above the DC sweep than assumed. The thresholds bench was not run
   at slow_cold or tt with it, and the th bench was not run with it, so it
   was not kept.

   A third attempt was built and run on the thresholds and th benches. It
   is not in the converter, because the power, stress, bias_loop,
   start-up, ramp, sine, offset, overdrive and converter benches have not
   been run with it, and the operating point of the whole converter
   turned on details of it (below). Four vbn units feed 200 uA into a
   PMOS diode. One PMOS copy feeds a sink diode of two units, from
   which the 16-instance side of the delta-VBE pair draws its collector
   current, and a second copy feeds 100 uA to the 2-instance side. The
   emitter resistor is 1.7 kohm of rppd, 4 um wide. At tt the copy
   carries 148 uA, the pair takes 47 uA and each 10-unit sink carries
   0.52 mA.

   The copy and the resistor were sized on a DC sweep of the whole
   converter with its clock held high, so that the T/H tracks, reading
   each threshold where the preamplifier outputs of its slice cross. This
   sweep gives 23.90, 25.00 and 26.29 mV as built. Run with the bench's
   mismatch seeds, it read 0.28 to 0.75 mV under the thresholds bench as
   built, so the first sizing (a 56.8 um copy) was aimed at a flat
   DC-sweep LSB near 24.5 mV. With the reference in place the bench read
   0.05 to 0.31 mV under the sweep of the same seed instead, so the gap
   belongs to the mismatch sample and not to the bench. The reference
   adds devices ahead of the slices in the netlist, so every slice draws
   other mismatch for the same seed. The copy was then widened to
   57.5 um, which raises every sink by 1.7 %, to put the DC sweep, times
   the mean ratio of bench to sweep over both seeds before and after the
   change (1.007), on 25 mV at every corner. The DC sweep gives the
   figures in the following table. The first row has self-heating off in
   the pair's HBTs, which was not kept, as told below.

   =======================================  =========  ========  =========
   Sink reference                           slow_cold  tt        fast_hot
   =======================================  =========  ========  =========
   147 uA less delta-VBE over 1.7 kohm      24.36 mV   24.51 mV  24.39 mV
   148 uA less delta-VBE over 1.7 kohm      24.84 mV   25.06 mV  24.98 mV
   =======================================  =========  ========  =========

   The following table gives the LSB in mV from the thresholds bench
   (``signoff sim signoff/adc.toml thresholds --corner CORNER -j 2``) for
   seeds 1 and 2, by the width of the sink copy and whether the pair's
   HBTs had self-heating.

   ==========================  ============  ============  ===============
   Ladder sinks                slow_cold     tt            fast_hot
   ==========================  ============  ============  ===============
   copy of vbn                 24.27, 25.01  25.36, 26.07  26.74, 27.35
   56.8 um, no self-heating    23.93, 25.10  not run       no point, 24.81
   57.5 um, no self-heating    24.39, 25.59  24.62, 25.70  no point, 25.36
   57.5 um, self-heating on    24.51, 25.65  24.64, 25.72  24.61, 25.39
   ==========================  ============  ============  ===============

   The DNL was 0.136 to 0.223 LSB in every run that found its operating
   point, against the specification's 0.5 LSB.

   The operating point is as fragile as notes 5.6 and 5.8 describe. Each
   loss in the table ended with "Error: Transient op failed, timestep too
   small" after dynamic gmin stepping (which met NaN from the self-heating
   model), true gmin stepping and source stepping had failed. The first
   sizing lost the point in seed 1 at fast_hot while it carried a node set
   on rpg (1.25 V), which was then dropped. Without the node set its bench
   decks found the point in both seeds at every corner when run to the
   operating point alone, but the widened copy lost it again in seed 1 at
   fast_hot, and node sets on rpg, vbs or both did not help. With
   self-heating left on in the pair's HBTs that deck found it, and every
   run of the last row found its operating point. The DC sweep deck, with
   its clock held, needs the node set on rpg at slow_cold, and only that
   deck carries it.

   With the third reference the th bench (``signoff sim signoff/adc.toml
   th --corner CORNER -j 1``) gave HD3 of -47.89 dBc and a settling
   spread of 0.507 mV at slow_cold, and -48.44 dBc and 0.266 mV at
   fast_hot, against -47.61 dBc and 0.501 mV, and -48.11 dBc and
   0.219 mV, in note 5.11. Both runs found their operating point.

   The reference has a mismatch of its own. Over seeds 1 to 30 at tt, a
   deck of the bias and the ladder alone with the first sizing gave a
   sink current spread of 1.90 % rms against 1.24 % with the copy of vbn,
   and 1.61 % against 0.59 % relative to a plain copy of vbn in the same
   deck. Most of it comes from the 10 % area draw of each HBT of the pair
   and from the two NMOS diodes. In the same deck the reference draws
   0.46 mA from vcc at tt (1.2 mW), and the sinks carry what they did
   before. These runs were made with the configuration's earlier options
   (gmin of 1e-12 S, KLU in the thresholds bench), before note 5.14.

   The ladder sinks still copy vbn, and the input-referred LSB stays
   open.

5.13 Run time with the KLU solver
   ngspice spent about a third of a whole-converter run in factoring and
   solving the matrix with its default Sparse solver. In a 12-cycle cut of
   the thresholds bench at tt the KLU solver took the analysis from 182 to
   136 s, with the matrix factor and solve time from 60 to 23 s and the
   same 2630 time points. A run of ``signoff run signoff/adc.toml -j 4``
   with KLU on every bench (four runs at a time beside four other ngspice
   runs) gave the same figures as the CI run of commit 2f7db26 where both
   had one (sine 25.59 dB, DNL of every seed to the last digit, vce_max
   1.175 V). With KLU the thresholds bench at fast_hot, seed 1, found its
   operating point (0.2492 LSB) and so did the stress bench at tt, 85 C
   and 2.625 V (1.146 V), both lost with Sparse (notes 5.4 and 5.8).

   KLU lost the operating point of the start-up bench at tt and of the
   converter bench at fast_hot, seed 5, after a singular matrix at a
   converter follower emitter and NaN from the HBT self-heating model in
   gmin stepping, and the start-up bench at the fast_hot_low and
   fast_devices_slow_passives crossings failed the same way. The th bench
   with its earlier 64-sample record stopped at tt with a time step too
   small at the clock buffer's input transistor after 25.7 ns, at a 5 ps
   and at a 10 ps step limit. The ramp, sine, power, th, stress, offset
   and overdrive benches now select KLU in their decks. The thresholds,
   start-up, bias loop and converter benches keep Sparse (note 5.14).

   Two records were shortened where the figure moved by less than a tenth
   of its margin. The offset ramp spans 20 mV in 14 cycles in place of
   30 mV in 40, because the widest offset of the 30 seeds is 4.9 mV. On
   the earlier design, 27 cycles over 20 mV moved each seed by at most
   0.14 mV and the sigma from 2.180 to 2.195 mV. With the converter of
   note 5.9, 14 cycles against 27 moved each seed by at most 0.27 mV and
   the sigma from 2.023 to 2.030 mV, against a margin near 1 mV
   (``signoff sim signoff/adc.toml offset --corner tt -j 4``). The th
   bench records 32 samples of a 703.1 MHz sine in place of 64 of a
   726.6 MHz one. Its third harmonic moved from -47.74 to -48.16 dBc at
   slow_cold, against a margin near 18 dB.

5.14 Operating point with a gmin of 1e-10 S
   After the midpoint feed, the thresholds bench at fast_hot, seed 1, lost
   its operating point again with KLU. Gmin stepping met singular
   matrices at a latch emitter node and at a converter HBT's thermal node,
   then NaN from the self-heating model, and dynamic gmin, true gmin and
   source stepping all failed. The singular matrices come from nodes that
   only junctions hold, whose conductance at the default gmin of 1e-12 S
   is too small for the last gmin steps. In a 2-cycle cut of the bench at
   fast_hot (operating point alone) a gmin of 1e-10 S found the point in
   both seeds, while 20 steps of true gmin stepping from the start, with
   the dynamic stepping left out, failed in both. With 1e-10 S the
   start-up bench at tt with KLU and at the fast_hot_low and
   fast_devices_slow_passives crossings with Sparse, all of which had
   failed, completed dynamic gmin stepping. The configurations now set
   gmin to 1e-10 S, which puts 0.1 nA a volt across each junction. On the
   same circuit the bias loop's phase margin and the converter bench's
   delays moved by under 0.01 deg and 0.01 ps at every corner.

   The converter bench with KLU and 1e-10 S still lost seed 16 at tt and
   seed 5 at fast_hot, with the thermal node of the converter's diode HBT
   driven to -3e11, so it keeps Sparse. With the new converter of note 5.9
   the thresholds bench at fast_hot, seed 1, lost its point with KLU again
   at 1e-10 and at 1e-9 S, and found it with Sparse at 1e-10 S in both
   seeds of the 2-cycle cut, so that bench keeps Sparse too. A run of
   ``signoff run signoff/adc.toml -j 6`` on the merged design, with KLU in
   the benches of note 5.13 and in the thresholds bench, found every other
   operating point, with the stress bench at tt, 2.625 V and 85 C among
   them (1.146 V).

5.15 Offset bench read before the latching edge
   The offset bench shares the thresholds script and was to move to the
   reading of note 4.11. Read 5 ps before the edge from the same records
   of the 30 seeds (commit 54e3390), the offsets moved by -1.10 to
   +0.26 mV and the sigma from 2.030 to 2.081 mV, and ten seeds had one
   cycle whose master disagreed with its decision. Before the edge the
   master leaves out the offset of its own latch pair (note 4.2), so the
   offset bench keeps the reading 40 ps after the edge.

   A shorter record moved the seeds too, because on its continuous ramp
   the master lags the input by about 0.23 of a cycle. Eight cycles over
   the same 20 mV moved every seed by up to 0.78 mV and ten cycles by up
   to 0.53 mV. The same slope over 14.3 mV stayed within 0.09 mV but lost
   the operating point of seed 27, whose input at the operating point was
   -3.6 mV in place of -5 mV. The bench now settles 2 cycles in place of 3
   and ends after the 12th cycle read, at +6.4 mV against the widest seed's
   4.9 mV. Run against each other (``signoff sim signoff/adc.toml offset
   --corner tt -j 2``), no seed moved by more than 0.001 mV, the sigma
   went from 2.0303 to 2.0306 mV, and a run took 17 % less CPU.

5.16 Overdrive bench longer than its figures need
   The overdrive bench ran 26 cycles, six repeats of its four-cycle
   pattern, in each of its twelve runs with the 2 GHz stretch row. It now
   judges cycles 2 to 13, three whole patterns, in 14 cycles. Run against
   each other on commit 54e3390 (``signoff sim signoff/adc.toml overdrive
   --corner tt,slow_cold,fast_hot -j 2``, the shorter one with ``--at
   ncycles=14``), every run decided every cycle correctly, the decision
   delay and the clock edge moved by under 0.1 ps and the latch swing by
   at most 0.45 mV against a margin of 21.1 mV. The twelve runs took 201 s
   of ngspice analysis time in place of 320 s.

5.17 Longer time steps after the clock buffer lost its self-heating
   Note 4.9 was repeated on the th bench at tt once the clock buffer's
   HBTs had no self-heating (note 5.8). With a step limit of 10 ps and of
   7.5 ps the run still stopped with "timestep too small" at the clock
   buffer's input transistor, both at 10.40 ns, where the run at 5 ps
   finished. The stress bench at tt, 2.625 V and 27 C ran at 10 ps in
   26.6 s of analysis against 41.5 s, with VCE, VBC and tail VDS within
   1 mV, but every bench keeps the 5 ps limit, because a limit that holds
   for one bench only would save about 15 s a stress run. Self-heating
   switched off in every HBT made the same stress run slower (54.8 s of
   CPU against 47.6 s), so it stays on outside the clock buffer.

5.18 Bias loop phase margin of 47.3 deg at fast devices and -20 C
   At the fast process, -20 C, 2.625 V and 1.26 V with bcs passives and
   HBTs, a crossing that CI does not run, the replica reference loop
   crossed at 30.0 MHz with 47.3 deg of phase margin, against 22.0 MHz
   and 52.5 deg at fast_hot (``signoff sim`` of the bias_loop bench on
   commit 54e3390). Both transconductances in the loop gain, that of the
   amplifier's input pair and the gm over I of Mref, peak at fast devices
   and low temperature. At the crossing the gate line pg, where 1/gm of
   Mp1 drives the gates of four 20u/2u PMOS with a pole near 50 MHz at
   every corner, took 27.2 deg of the phase, the amplifier beyond its
   dominant pole 11.1 deg and vr 4.4 deg. vbn lies outside the loop, and
   a larger capacitor would bring back the start-up error of note 5.7.

   A 5.1 kohm rppd in series with the 0.6 pF now places a zero at 52 MHz
   (43 to 64 MHz over the resistor and capacitor corners) on the pg pole.
   Above the zero the loop gain flattens near 0.5, so the loop crosses
   below it. The capacitor carries no DC, so the operating point and the
   slewing current at power-up are unchanged. In a sweep at the new
   crossing, 3, 5, 7 and 10 kohm gave 61.9, 69.8, 75.2 and 75.4 deg.

   Other forms of the same network lost operating points elsewhere. The
   resistor on ctl with the capacitor to ground lost the stress bench at
   slow_cold, 2.625 V and 85 C. The reverse order lost seed 30 of the
   offset bench at tt, and a resistor of 2u by 38.4u lost seed 1 of the
   thresholds bench at fast_hot. An rppd with its mismatch draw, placed
   ahead of the array, gives every later device of the seeded benches a
   new sample, so the resistor takes no draw (mm_ok=0). It carries no DC
   and matches nothing. With it, operating-point runs of every bench that
   holds the bias found their point (thresholds in six runs, offset in 30,
   th, ramp, sine, power and the overdrive bench at 1.5 GHz), and the
   thresholds bench at slow_cold, seed 2, found it only by source
   stepping. The overdrive bench at 2 GHz was not run so.

   The start-up bench at fast_hot with the first resistor stopped with a
   time step too small at a clock buffer cascode at 186 ns, after the
   reference had settled. It now runs with a reltol of 1e-4, which moved
   the start-up error at tt from 0.034711 to 0.034635 % and at slow_cold
   from 0.23340 to 0.23336 % on the same circuit.

   The following table gives the phase margin, with the unity-gain
   frequency, and the start-up error before (commit 54e3390) and after
   (commit ab2d2af, and the crossings run of commit 16c4d20 for the new
   crossing). The planted fault, the capacitor drawn 2 um where 20 um was
   meant, now reads -30.3, -30.8 and -28.5 deg at tt, slow_cold and
   fast_hot.

   ==============  ===================  ===================  =========  =========
   Corner          Margin before        Margin after         Start-up   Start-up
                                                             before     after
   ==============  ===================  ===================  =========  =========
   tt              55.75 deg, 20.3 MHz  74.72 deg, 21.5 MHz  0.0323 %   0.0331 %
   slow_cold       59.06 deg, 18.1 MHz  79.55 deg, 19.5 MHz  0.2236 %   0.2330 %
   fast_hot        52.48 deg, 22.0 MHz  69.43 deg, 23.0 MHz  0.0081 %   0.0081 %
   fast_cold_high  47.30 deg, 30.0 MHz  68.64 deg            0.0041 %   0.0034 %
   ==============  ===================  ===================  =========  =========

5.19 Stress record of 16 cycles
   The stress bench ran 16 cycles in each of its six runs. After the
   period that the post script leaves out, the input peaks at 1.63 and
   2.71 clock periods while the T/H tracks, the samples at 2 and 3 periods
   lie beyond the end thresholds, so every comparator decides both ways by
   the latching edge at 3.5 periods, and its converter has settled by the
   end of the fifth. The bench now records 5 cycles. Run against each
   other at 2.625 V (``signoff sim signoff/adc.toml stress --corner
   tt,slow_cold,fast_hot --at vdd=2.625 -j 2``, 16 cycles on commit
   ab2d2af and 5 on commit 16c4d20), VCE and tail VDS moved by at most
   1.3 mV, but VBC fell by 10 to 14 mV. The worst VBC sits at the T/H
   cascodes (XQ3, XQ4), and the held samples reached only -0.47 and +0.67
   of the input peak in the shorter record, so the stack_vbc row read
   0.3795 V at 2.375 V against 0.3939 V with 16 cycles. The six runs took
   132.8 s of CPU in place of 300.6 s.

   The sine now starts from zero 0.52 of a period into the run, so the
   operating point still sees no input, and the T/H, which holds about
   0.15 of a period after each bench edge, holds near the negative peak
   at 2 periods, the positive peak at 3 and -0.88 of it at 4. With the
   deck of commit 6305d1e (``signoff sim signoff/adc.toml stress -j 7``)
   every run found its operating point and VBC came back to the 16-cycle
   figures within 0.7 mV: 0.4050, 0.4053, 0.3982, 0.3987, 0.4118 and
   0.4121 V at tt, slow_cold and fast_hot at -20 and 85 C, with VCE
   unchanged. At slow_cold, 2.375 V and -20 C the stack rows read a
   lowest tail VDS of 0.3678 V against 0.25 V and a highest
   base-collector voltage of 0.3941 V against 0.65 V. The seven runs took
   15 to 22 s each.

5.20 Thresholds bench back on the KLU solver
   With the 48-cycle ramp the thresholds bench took 3.2 to 5.0 minutes a
   run on the Sparse solver in the CI run of commit 4508cd4, 23.3 of the
   85 CPU-minutes. On the same commit with KLU (``signoff sim
   signoff/adc.toml thresholds -j 6``, six runs at a time and nothing else
   running) every run found its operating point and took 2.2 to 2.9
   minutes, 14.4 in all, with the DNL of every run within 0.0001 LSB of
   the Sparse runs and the LSB unchanged. Seed 1 at fast_hot, which KLU
   had lost in notes 5.13 and 5.14, found its point only by true gmin
   stepping after dynamic gmin stepping failed, and seed 1 at slow_cold
   counted one master reading against its decision where Sparse counted
   none. The bench now selects KLU. Should a later change lose that point
   again, Sparse is the way back.

5.21 Converter delay of 259 to 341 ps at slow_cold and 85 C
   The converter of note 5.9 took 214.2 to 279.5 ps at slow_cold and 85 C
   over 30 seeds in its own bench, five of them beyond the 250 ps of the
   converter_delay row, against 197.1 to 238.3 ps at -20 C. Once the bench
   carried the logic's most heavily loaded thermometer input (16.9 fF of
   wire and five gate inputs of 14.6 fF of the synthesised netlist, in
   place of 10 fF and one register input), it took 259.4 to 340.6 ps there
   and every seed missed the row. The pull-up of x passes through two
   mirrors and had 1.8 times the gain of the pull-down, so the falling x
   edge waited for the pm node, and the 3.8 um of inverter gate on x slowed
   both edges. At ss, 85 C and 1.14 V a thin-oxide inverter of 1/2 um took
   48 ps into one of 3/6 um from a 30 ps ramp, so a second output stage
   costs more than it saves.

   Each drain of the steering pair is now driven from the other side's gate
   through an 88 fF MIM capacitor (gn to da, gp to db), so the drains move
   with the gates before the diode currents have changed. The capacitors
   carry no DC and nothing returns from the drains to the gates, so the
   converter still has no positive feedback. The pair is 3 um wide instead
   of 6 um, which gives the capacitors the larger share of the drain node.
   The PMOS mirror gain is 1:1.5 instead of 1:1.8, where the two x edges
   come out equal, and the output inverter is 2.5/4 um for the 32 fF line.
   The routed logic later put one delay cell input on each line (18.4 fF
   with the wire), so the stage now has room, and the CI run of commit
   8e372f7 gave 199.0 ps at worst.

   The attempts are given in the following table. A figure is the delay of
   the converter bench at slow_cold and 85 C with the converter replaced
   and run directly in ngspice, (a) in seed 5 of the old bench with 20 fF
   more on the output, or (b) in the new bench without mismatch, and a
   range is over its 30 seeds. Power is that of the data converter in the
   tt deck of the new bench, averaged over four data periods, against
   1.341 mW for the old converter.

   .. list-table::
      :header-rows: 1

      * - Change
        - Delay (ps)
        - Power (mW)
      * - Old converter
        - (a) 346.7, (b) 284.9
        - 1.341
      * - Inverter of 0.4 to 1.5 um on x, then 2 to 4 um, mirrors swapped
        - (a) 304.5 to 365.3
        - not taken
      * - Three inverters
        - (a) 380.8 and 393.6
        - not taken
      * - One inverter of 1 to 3 um NMOS and 4 to 6 um PMOS
        - (a) 311.4 to 325.4
        - not taken
      * - Pull-up 1:1.33, inverter 2/4 um
        - (a) 260.9, (b) 286.8, 251.6 to 341.0
        - 1.320
      * - Mirrors 1:4.5 and 1:6
        - (a) 252.0 and 254.4
        - 1.514 and 1.736
      * - Output NMOS and PMOS on two comparator nodes
        - (b) 233.7 to 305.2
        - 1.48
      * - Mirrors, inverter, bleeds, diodes and sinks searched at 1.341 mW
        - (b) 246.6 at best
        - 1.334
      * - Feed-forward 37, 54 and 73 fF, 6 um pair
        - (b) 220.0, 218.7, 206.0; 54 fF: 207.1 to 262.4
        - 1.33 to 1.34
      * - Feed-forward 88 fF, pair 5, 4 and 3 um
        - (b) 196.1, 189.2, 187.0; 5 um: 194.6 to 235.7; 3 um: 183.3 to 225.7
        - 1.305 to 1.330
      * - As above, capacitors 5 by 11.8 um, pair junction areas drawn (now)
        - (b) 187.9, 182.0 to 218.7
        - 1.306

   The following table gives the converter bench over 30 seeds, from
   ``signoff sim signoff/adc.toml converter --corner CORNER`` on commit
   ee8d88e, with the synthesised netlist's thermometer load. No edge was
   stuck.

   =========  ===============  ===============
   Corner     -20 C (ps)       85 C (ps)
   =========  ===============  ===============
   slow_cold  162.7 to 197.5   182.0 to 218.7
   fast_hot   102.5 to 135.9   116.4 to 162.4
   =========  ===============  ===============

   With 20 fF more on the output, the two slowest seeds at slow_cold and
   85 C took 254.4 and 250.3 ps, about 1.8 ps a femtofarad. Settled at tt,
   the converter draws 379.6 uA from vcc and 243.2 or 332.6 uA from dvdd,
   1.296 mW against 1.303 mW before. The slice's decision delay in the
   overdrive bench fell from 242 to 326 ps to 142 to 230 ps over the
   corners, so the launch times of the thermometer moved too (review R23).

6 Slice layout
--------------

The runs named here are ``signoff run`` and ``signoff sim`` runs of the
slice configuration on the extracted layout, unless a note says otherwise.

6.1 Latch load resistors too close
   The master and slave load pairs (rppd 1 um by 4 um) were first drawn
   0.6 um apart. Their salicide block, pSD and EXTBlock frames reach 0.2 um
   past each body, so the gaps between the frames fell under the kit's
   0.42 um and 0.31 um spacings (Sal.b, pSD.b, EXTB.b, EXTB.c). The bodies
   of each pair are now 1 um apart.

6.2 Last latch tail unit left out of the parallel merge
   The gnd bar ended 0.2 um short of the outer source stripe of the last
   latch tail unit. LVS then found five thick-oxide NMOS groups against the
   schematic's four, because the open unit was no longer parallel to the
   other five. The rails now run past the last unit.

6.3 Spacings in the converter
   The first converter layout broke four rules. The two inverter PMOS had
   0.23 um between their pSD frames (pSD.b, 0.31 um) and were moved 0.3 um
   apart. A via pad wider than the output wire left a 0.205 um notch against
   the wire's other leg (M2.b), so that wire is now as wide as the pads. The
   Metal3 pad of each capacitor's via stack sat 0.2 um from the follower's
   vcc riser (M3.b) and was moved 0.35 um away from it. The TopMetal1 strap
   of each top plate overhung the plate by 0.04 um and made a step that the
   deck reads as too narrow (TM1.a), so the strap is now flush with the plate.

6.4 Converter output late at slow_cold
   At slow_cold the converter that is now in the slice takes t through the
   middle of dvdd about 0.7 of a period after the latching edge, so a
   reading 0.8 of a period after the edge found t still moving, in the
   schematic too. The slice bench now
   reads each decision one period after its edge, as the next one is
   latched. The extracted slice still read 0.231 V for a low decision at
   slow_cold, against the 0.228 V (20 % of dvdd) that counts as low. The db
   wire ran 18 um from the pair past the right column to the loads and the
   inverters, beside the da wire, and carried 4.3 fF, about 50 ps against
   the 11.7 kohm load. The loads and the inverters were moved between the
   pair and the right column, and da runs 1.4 um from db. The db wire now
   carries 2.5 fF and the low decision reads 0.079 V at slow_cold.

6.5 Extracted slice slower to simulate than its schematic
   Magic writes each finger of a multi-finger or multiplied MOS as a device
   of its own, 36 thick-oxide NMOS a slice in place of six, and the four
   shorted dummy HBTs of the input pair as devices too, which costs
   simulation time in every bench that holds fifteen slices. The
   converter configuration now simulates the extraction with parallel
   fingers merged back into one device of the summed width and ng equal to
   the finger count, and the dummies dropped, every parasitic capacitor
   kept (tools/merge_fingers.py). In the overdrive bench at tt this cut the
   CPU time from 322 to 293 s and moved the latch swing by at most 0.33 mV
   and the decision delay by 0.1 ps.

6.6 Master outputs not saved in the thresholds bench
   With the extracted slice the thresholds bench gave no DNL in CI,
   because its save list named the masters as xadc.xarray.xs1.xms.mp, the
   schematic's name. The extracted slice is flat and names that net
   xms_mp, and the configuration renames a probe only where the slice is
   instantiated in the deck itself. The bench now saves the extracted
   names. The offset and overdrive benches, which hold the slice at the top
   of the deck, keep the schematic's names.

6.7 TopMetal1 of the feed-forward capacitors
   The first drawing of the converter of note 5.21 joined each new top
   plate to its via stack by a TopMetal1 strip 0.27 um high along the
   plate's lower edge, and ran one drop 0.18 um beside the MIM. DRC found
   three TopMetal1 widths under 1.64 um (TM1.a) and one TopMetal1 within
   0.6 um of a MIM (MIM.e). Each top plate now leaves its MIM straight down
   through a drop 1.64 um wide inside the MIM's width, as the bypass
   capacitors do, and DRC and LVS of the slice pass.

7 Model
-------

The runs named here are ``signoff sim signoff/adc.toml model --corner
CORNER -j 1`` on commit 7bbf662 unless a note says otherwise.

7.1 T/H small-signal gain 3 % under its DC slope
   The model first took the T/H gain from the AC analysis of the T/H,
   ladder and fifteen preamplifiers in track mode, which read 1.032 at tt,
   flat from 1 mHz to 1 MHz. A DC sweep of the same deck gave a slope of
   1.066 at zero, and the whole converter's DC sweep gives an LSB of
   24.99 mV at tt, which fits the DC slope. With self-heating switched off
   in the T/H's HBTs both analyses gave 1.052, so the small-signal analysis
   does not carry the self-heating part of the gain. The bench now takes
   the gain from a DC sweep of 80 mV about zero and only the pole from the
   AC analysis, which moved by 0.3 % (11.71 against 11.75 GHz) with
   self-heating off. With the AC gain the top model edge would have been
   about 4.3 mV (0.17 LSB) high at tt, computed from the same parameters
   and not run.

   The held run at 703.1 MHz gives a gain of 1.024 at tt, 1.044 at
   slow_cold and 0.996 at fast_hot, about 4 % under the DC slope, because
   the self-heating part of the gain does not follow at that frequency.
   The model keeps the DC gain. Rerun by hand with the gain at 700 MHz, the
   sine gave 25.29, 24.46 and 24.74 dB at tt, slow_cold and fast_hot
   against the bench's 24.68, 23.30 and 25.35 dB, so the bench reads
   1.2 dB low at the worst corner and 0.6 dB high at fast_hot. A slow
   self-heating term with its time constant from a T/H step run would
   remove the difference and is not built.

7.2 Model clock stopped with one input update a period
   The model's driver raised the sample clock at half the input updates of
   a period, so with one update a period it never rose. No comparator
   decided, every code of the first ramp run was 0, and the bench stopped
   with "the ramp does not reach both end codes". The driver now needs an
   even number of updates a period, two for the ramp and 32 for the sine.

7.3 Clocked thresholds 2.3 to 2.9 mV above the DC sweep
   The thresholds bench without mismatch (``signoff sim signoff/adc.toml
   thresholds --corner tt,slow_cold,fast_hot --samples 0 -j 1``, the
   96-cycle bench of commit 54e3390 read 40 ps after the edge) read every
   threshold 1.3 to 3.8 mV above the model bench's DC sweep, 2.82, 2.25
   and 2.94 mV on average at tt, slow_cold and fast_hot, with the largest
   gaps 3.45, 3.53 and 3.85 mV. The LSB agrees within 0.1 mV (25.00
   against 24.99 mV at tt), so the gap is an offset of the whole curve.
   Its cause was not found. It is of the size and sign of the ramp shift
   in note 4.11. Against the clocked thresholds the model's edges would
   read 0.173, 0.172 and 0.193 LSB, inside the specification's 0.25 LSB.

8 Logic
-------

The logic is routed by the stock flow (``flow/run.sh``) and timed one
Liberty corner at a time from its own parasitics with a 5 % derate. The runs
named here are that script, ``flow/sweep.sh`` (one flow run a point, about a
minute each) and ``signoff sim signoff/adc.toml flow`` on the commits given.

8.1 XORs chained after the retiming register
   Written as a balanced tree, code[0] was still mapped by synthesis as
   code[1] XOR g0, three levels, which put the code 3.2 ns after the clock at
   the slow corner with the first delay line. The XORs are now kit cells
   placed by hand. Every code bit passes exactly two, those with fewer Gray
   inputs through XORs with one input held low, so the bits change within
   0.6 ns of each other at slow and 0.25 ns at fast.

8.2 Delay line a period long
   dlygate4sd3_1 takes 0.57 to 0.61 ns at the slow corner, so three of them
   put the registers 1.8 ns behind the port. A line of one dlygate4sd2 or
   dlygate4sd3 also swallowed the clock pulse in the SDF run at the slow
   corner (1916 and 2442 wrong codes), because each is slower there than
   the 0.333 ns high time of the clock. Delay lines are built from
   dlygate4sd1_1 (0.19 to 0.20 ns slow, 0.09 ns fast).

8.3 Gray code into the first register does not close the slow corner
   With the vote and Gray encoder ahead of the first register, all sixteen
   input paths had to land on one edge, and the hold repair, which inserts
   only whole fixes, padded almost nothing. With a launch window of 0.28 to
   0.55 ns, setup and hold slack of each input and Gray bit summed to -0.09
   to +0.10 ns at the slow corner, so no delay line or padding closed every
   path. The sweep of that design (commit dbc78f9) gave the following
   slacks in ns, with the SDF run of that time.

   ======  ======  ==========  =========  ==========  =========  =========
   Line    Margin  Setup slow  Hold slow  Setup fast  Hold fast  SDF wrong
   ======  ======  ==========  =========  ==========  =========  =========
   1 sd1   -0.1    -0.2297     -0.0475    -0.0104     0.0712     618
   2 sd1   -0.1    -0.0654     -0.2102    0.0568      0.0726     1048
   3 sd1   -0.1    0.1003      -0.4400    0.1266      -0.0210    2440
   1 sd3   -0.1    0.0609      -0.4263    0.1229      -0.0274    2059
   ======  ======  ==========  =========  ==========  =========  =========

   A window of 0.10 ns still left -0.061 and -0.040 ns. The first register
   now takes the thermometer straight from the converters, the vote and
   encoder sit between the registers, and the Gray register is clocked
   through a dont_touch line of two dlygate4sd1 and a buf_4 (review R23).

8.4 Clock tree took the intended skew away
   With the stock clock tree settings the builder took the delay line's
   first cell as a sink, first stopped on its dont_touch flag (ODB-0370) and
   then put four delay buffers into the capture registers' branch to match
   the line (CTS-0036). The tree is now built for clk alone with latency
   balancing and dummy loads turned off, and the first cell is freed for the
   tree builder only. The routed latencies are 0.310 ns to the capture
   registers and 0.911 ns to the Gray registers at the slow corner, 0.130
   and 0.380 ns at the fast one.

8.5 Setup slack of -0.049 ns at the slow corner
   With the vote and Gray encoder between the registers left to synthesis,
   the path from therm_capture[14] to gray_capture[0] passed nor2b, a22oi,
   nand3 and an or4_1 of 0.31 ns at the slow corner, while other paths to
   the same Gray bit passed one or two gates. Setup and hold slack of one
   capture bit and one Gray bit summed to only 0.07 to 0.11 ns, so moving
   the skew moved slack between them and closed neither. A buf_1 in the
   retiming line gave +0.033 ns setup and -0.116 ns hold, and keeping or4
   and nor4 cells out gave +0.048 and -0.014 ns. The vote and encoder are
   now kit NAND cells placed by hand. The capture flops are dfrbp_1, whose Q
   and Q_N feed the votes taken true and inverted, and every path between
   the registers passes nand2, nand3, nand2 and nand4. The hold repair then
   inserts nothing between the registers. The sweep on commit efc965f gave
   the following slacks in ns.

   ===========  ================  ==========  =========  ==========  =========  =========
   Line         Skew slow, fast   Setup slow  Hold slow  Setup fast  Hold fast  SDF wrong
   ===========  ================  ==========  =========  ==========  =========  =========
   1 sd1        0.410, 0.171      -0.1385     0.1640     0.1752      0.0998     0
   1 sd1, buf1  0.510, 0.213      -0.0556     0.1618     0.1770      0.0710     0
   2 sd1        0.610, 0.253      0.0351      0.0582     0.1705      0.0242     0
   2 sd1, buf1  0.698, 0.291      0.0709      -0.0353    0.1685      -0.0155    592
   3 sd1        0.811, 0.337      0.0620      -0.1037    0.1758      -0.0423    2532
   ===========  ================  ==========  =========  ==========  =========  =========

   Two dlygate4sd1 are taken. The hold margin of the repair (0.03 ns) and
   0.0 gave the same figures.

8.6 Thermometer input hold at the slow corner
   The clock tree puts 0.35 ns before the capture flops at the slow corner,
   more than the earliest launch of 0.28 ns less the hold time, so therm[1]
   would have a hold slack of about -0.025 ns. Every input passes one
   dlygate4sd1 held with dont_touch, so all fifteen input paths stay
   equal, which gives hold and setup slacks of +0.167 and +0.095 ns at the
   slow corner. Port buffers are not inserted, because they added 0.12 ns
   at the slow corner to every input path.

8.7 Code read a cycle early in the gate-level run
   The SDF run read code 0 as 1 one cycle early at every 0-to-1 code step,
   three times at each corner, while the timing gave that pair +0.11 ns of
   hold. Icarus drops the kit's edge-sensitive ifnone paths and keeps only
   the conditional ones, and the a22oi's A2 path is conditional on A1 and
   B1, so with B1 low the cell switched with no delay. The run now makes
   every specify path of its copies of the cell models unconditional, so
   that each takes the plain IOPATH, and it fails if a conditional arc has
   none. Icarus could also not annotate wires that start at the module's
   own ports, split escaped names at their dots and rounds to the models'
   10 ps precision, so the run gives each port wire a cell of its own, makes
   the names plain and uses copies of the models at 1 ps. A read 0.25 ns
   earlier than the flow's latest code change gives 128 and 957 wrong codes
   at the slow and fast corners. Icarus runs no timing checks and no derate,
   and takes the slowest condition for each arc, so the run catches hold
   misses larger than a flip-flop's hold time (592 and 2532 wrong codes in
   the sweep of note 8.5) but no setup miss: a setup slack of -0.139 ns at
   the slow corner gave no wrong code. Setup rests on the timing alone.
