* ============================================================================
* sources.spice  supplies, bench clock and reference for converter benches
* ============================================================================
* The deck sets fclk. The clock is low for the first half period, so the
* T/H samples on the falling edges at n*tclk and the comparators latch on
* the rising edges at (n + 1/2)*tclk.

.param tclk  = {1/fclk}
.param tedge = 30p
.param ckcm  = 1.65
.param ckamp = 0.125

* supplies
Vvcc    vcc    0  {vdd}
Vdvdd   dvdd   0  {dvdd}

* bench clock, 50 ohm a side
Vckp    ckps   0  pulse({ckcm-ckamp} {ckcm+ckamp} {tclk/2} {tedge} {tedge} {tclk/2-tedge} {tclk})
Vckn    ckns   0  pulse({ckcm+ckamp} {ckcm-ckamp} {tclk/2} {tedge} {tedge} {tclk/2-tedge} {tclk})
Rckp    ckps   ckp  50
Rckn    ckns   ckn  50

* input common mode, for the deck's signal sources
Vincm   incm   0  1.65

* reference, 1 kohm source
Vref    vrefs  0  0.5
Rref    vrefs  vref  1k

* clock frequency on a node
* Control blocks cannot read a .param, and the post scripts read the period
* from the raw file, so fclk is also a node voltage.
Vfclk   fclk_value  0  {fclk}
