* ============================================================================
* held_clock.spice  supplies, reference and a clock held high
* ============================================================================
* The bench clock rests at its high level, so the T/H tracks. The deck
* brings the input sources inps and inns about incm.

.param ckcm  = 1.65
.param ckamp = 0.125

* supplies
Vvcc    vcc    0  {vdd}
Vdvdd   dvdd   0  {dvdd}

* clock held high, 50 ohm a side
Vckp    ckps   0  {ckcm+ckamp}
Vckn    ckns   0  {ckcm-ckamp}
Rckp    ckps   ckp  50
Rckn    ckns   ckn  50

* reference, 1 kohm source
Vref    vrefs  0  0.5
Rref    vrefs  vref  1k

* input common mode
Vincm   incm   0  1.65
