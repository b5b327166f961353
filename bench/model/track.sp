track: T/H gain, bandwidth and ladder thresholds in track mode
* ============================================================================
* track.sp  T/H and ladder at DC and small signal, clock held high
* ============================================================================

.include {root}/bench/model/held_clock.spice
.include {root}/bench/model/front.spice

* input; the n side mirrors the p side about the common mode
Vin     inps   incm  dc 0 ac 0.5
Einn    inns   incm  inps  incm  -1

.control
set num_threads=1
save topp topn vinp vinn
+ tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10 tp11 tp12 tp13 tp14 tp15
+ tn1 tn2 tn3 tn4 tn5 tn6 tn7 tn8 tn9 tn10 tn11 tn12 tn13 tn14 tn15
op
write track_op.raw all

* With self-heating in the HBTs the small-signal gain reads 3 % under the
* slope of a DC sweep, down to 1 mHz, and the two agree once self-heating is
* off. The gain therefore comes from a short DC sweep, and the AC analysis
* gives only the pole, which moved by 0.3 % between the two.
dc Vin -0.04 0.04 0.005
let vdiff = v(vinp) - v(vinn)
let held = v(topp) - v(topn)
wrdata track_dc.txt vdiff held
ac dec 20 1e6 100e9
let held = mag(v(topp) - v(topn))
wrdata track_ac.txt held
.endc
.end
