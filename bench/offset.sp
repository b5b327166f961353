* input-referred offset of one comparator slice from a clocked ramp
* ============================================================================
* offset.sp  slice offset from the master output at a clocked ramp
* ============================================================================

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param fclk    = 1.5e9
.param tper    = {1/fclk}
.param ncycles = 40
.param span    = 0.03
.param tramp   = {ncycles*tper}
.csparam fclk    = {fclk}
.csparam ncycles = {ncycles}

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
Vcc    vcc    0  {vdd}
Vdvdd  dvdd   0  {dvdd}

* ----------------------------------------------------------------------------
* Bias stand-in
* ----------------------------------------------------------------------------
* Bench current reference for the replica bias: 0.5 V across 10 kohm of rppd,
* copied into one diode-connected unit, so I times R_L holds over corners.
* The reference resistor and diode carry no mismatch: one draw of the rppd
* model returned NaN here.
Vref   rref   0  0.5
XRref  rref   rsense 0  rppd w=1u l=38.4u b=0 mm_ok=0
Vsense rsense 0  0
Fbias  0      vbn    Vsense 1
XMb    vbn    vbn    0  0  sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u mm_ok=0
XCb    vbn    0      cap_cmim w=40u l=40u

* ----------------------------------------------------------------------------
* Levels and clock
* ----------------------------------------------------------------------------
* clock high one VBE under vcc, from a bench diode without mismatch or
* self-heating, which stalled its operating point in some samples
XQref  vcc    vcc    vbe_ref 0  npn13G2 Nx=1 mm_ok=0 selft=0
Rref   vbe_ref 0     6.8k
Cref   vbe_ref 0     100p
Vcm    cm     vbe_ref -0.2075

* 250 mV a side, 30 ps edges, rising edges at k*tper, spine wiring
Vckp   ckp_s  vbe_ref PULSE(-0.25 0 {tper-15p} 30p 30p {tper/2-30p} {tper})
Vckn   ckn_s  vbe_ref PULSE(0 -0.25 {tper-15p} 30p 30p {tper/2-30p} {tper})
Rckp   ckp_s  ckcp   50
Rckn   ckn_s  ckcn   50
XCwp   ckcp   0      cparasitic c=100f
XCwn   ckcn   0      cparasitic c=100f

* ----------------------------------------------------------------------------
* Input ramp
* ----------------------------------------------------------------------------
* -15 mV to +15 mV differential, 0.75 mV a cycle, through the worst tap
Vrp    cm     srcp   PWL(0 { span/4} {tramp} {-span/4})
Vrn    cm     srcn   PWL(0 {-span/4} {tramp} { span/4})
Rsp    srcp   inp    400
Rsn    srcn   inn    400
XCtp   inp    0      cparasitic c=50f
XCtn   inn    0      cparasitic c=50f

* ----------------------------------------------------------------------------
* Slice under test
* ----------------------------------------------------------------------------
Xdut   inp    inn    ckcp  ckcn  vbn  vcc  dvdd  0  t  slice
Xload1 vote1  t      dvdd  0  sg13g2_inv_1
Xload2 vote2  t      dvdd  0  sg13g2_inv_1
Xload3 vote3  t      dvdd  0  sg13g2_inv_1

* The latches that hold at time zero and the tail gate line get a starting
* state, because the operating point failed to converge in some mismatch
* samples without them.
.nodeset v(vbn)=0.92
.nodeset v(xdut.xms.mp)={vdd-0.33} v(xdut.xms.mn)={vdd}
.nodeset v(xdut.sp)={vdd-0.33} v(xdut.sn)={vdd}
.nodeset v(xdut.xcv.dp)=0.45 v(xdut.xcv.dn)=0.65 v(t)=0

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(srcp) v(srcn) v(xdut.xms.mp) v(xdut.xms.mn)
let tper = 1/fclk
let tstop = (ncycles + 1.2) * tper
tran 2p $&tstop 0 5p

* ----------------------------------------------------------------------------
* Zero crossing of the master output
* ----------------------------------------------------------------------------
* The master output is read 15 ps after each latching edge, early in
* regeneration; the ramp value at the edge is the input of that cycle.
let vos = 0.999
let found = 0
let k = 1
let vin_last = 0
let out_last = 0
while k <= ncycles
  let tedge = k * tper
  let tread = tedge + 15p
  meas tran in_p find v(srcp) at=$&tedge
  meas tran in_n find v(srcn) at=$&tedge
  meas tran out_p find v(xdut.xms.mp) at=$&tread
  meas tran out_n find v(xdut.xms.mn) at=$&tread
  let vin = in_p - in_n
  let out = out_p - out_n
  if (k > 1) & (found = 0)
    if (out_last < 0) & (out >= 0)
      let vos = vin_last - out_last * (vin - vin_last) / (out - out_last)
      let found = 1
    end
  end
  let vin_last = vin
  let out_last = out
  let k = k + 1
end
let vos_mv = 1000 * vos
echo "vos_mv = $&vos_mv"
.endc

.end
