startup: replica reference after a supply ramp from zero
* ============================================================================
* startup.sp  replica reference start-up from a supply ramp
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies and reference
* ----------------------------------------------------------------------------
* Both rails ramp from 0 V in 100 ns through 2 ohm. The DC value holds for
* the operating point that gives the expected current.
Vsup     vsups   0       dc {vdd}  pwl(0 0 100n {vdd})
Rsup     vsups   vcc     2
Vdsup    dvdds   0       dc {dvdd} pwl(0 0 100n {dvdd})
Rdsup    dvdds   dvdd    2
Vref     vrefs   0       0.5
Rref     vrefs   vref    1k

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
Xbias    vref    vbn     vcc  0  bias

* ----------------------------------------------------------------------------
* vbn load stand-in
* ----------------------------------------------------------------------------
* Stands in for the converter until adc_core carries the whole load: 350 unit
* tails fed from vcc through 100 ohm (drains near 0.75 V), the trunk wire,
* and the ladder's filtered copy of vbn with ten sink units behind it.
XMload   dload   vbn     0  0  sg13_hv_nmos w=10u l=1u ng=2 m=350 as=3.4p ad=1.9p ps=21.36u pd=10.76u
Rload    vcc     dload   100
XCtrunk  vbn     0       cparasitic c=150f
XRfilt   vbn     vbnf    0  rppd w=1u l=190u b=0
XCfilt   vbnf    0       cap_cmim w=26u l=26u
XMsink   dsink   vbnf    0  0  sg13_hv_nmos w=10u l=1u ng=2 m=10 as=3.4p ad=1.9p ps=21.36u pd=10.76u
Rsink    vcc     dsink   1k

.control
set num_threads=1
option method=gear reltol=1e-4

* ----------------------------------------------------------------------------
* Expected current from the operating point
* ----------------------------------------------------------------------------
op
let vr_op   = v(xbias.vr)
let vbn_op  = v(vbn)
let tail_op = (v(vcc) - v(dload))/100/350
let isup_op = -i(vsup)
let isink_op = (v(vcc) - v(dsink))/1k

* ----------------------------------------------------------------------------
* Ramp and settle
* ----------------------------------------------------------------------------
tran 0.2n 1u 0 1n
meas tran vr_end  avg v(xbias.vr) from=950n to=1u
meas tran vbn_end avg v(vbn)      from=950n to=1u
meas tran dload_end avg v(dload)  from=950n to=1u
meas tran vcc_end avg v(vcc)      from=950n to=1u

* The replica branch current is v(vr) over the same resistor, so the ratio of
* voltages is the ratio of currents. The tail bank is held to the same bound.
let ref_error  = 100*abs(vr_end - op1.vr_op)/op1.vr_op
let tail_end   = (vcc_end - dload_end)/100/350
let tail_error = 100*abs(tail_end - op1.tail_op)/op1.tail_op
let current_error_pct = (ref_error + tail_error + abs(ref_error - tail_error))/2
let unit_tail_ua = 1e6*op1.tail_op
let bias_supply_ma = 1e3*(op1.isup_op - 350*op1.tail_op - op1.isink_op)
echo "current_error_pct = $&current_error_pct"
echo "tail_error_pct = $&tail_error"
echo "vbn_v = $&op1.vbn_op"
echo "unit_tail_ua = $&unit_tail_ua"
echo "bias_supply_ma = $&bias_supply_ma"
.endc

.end
