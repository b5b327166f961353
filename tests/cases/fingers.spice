* ============================================================================
* fingers.spice  extracted fingers, one flipped, and a dummy HBT
* ============================================================================
.subckt cell a b vbn gnd
X0 tail vbn gnd gnd sg13_hv_nmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=1u pre_layout=0
X1 gnd vbn tail gnd sg13_hv_nmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=1u pre_layout=0
X2 tail vbn gnd gnd sg13_hv_nmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=2u pre_layout=0
X3 a b tail gnd npn13g2 nx=1
X4 gnd gnd gnd gnd npn13g2 nx=1
X5 a gnd gnd rppd l=4u w=1u b=0
C0 a gnd 1.5e-15
.ends cell
