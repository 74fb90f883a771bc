* ensign-upmix bias start-up from a slow supply ramp
.subckt bias_loads ibn_mix ibn_pre ibn_det ibp_mix ibp_dac_i ibp_dac_q ibp_det vdd vss
* the diodes that take each output in its own block
xdn1 ibn_mix ibn_mix vss vss sg13_lv_nmos w=2u l=0.5u
xdn2 ibn_pre ibn_pre vss vss sg13_lv_nmos w=12u l=0.13u ng=3
xdn3 ibn_det ibn_det vss vss sg13_lv_nmos w=2u l=0.5u
xdp1 ibp_mix ibp_mix vdd vdd sg13_lv_pmos w=4u l=0.5u
xdp2 ibp_dac_i ibp_dac_i vdd vdd sg13_lv_pmos w=4u l=0.5u
xdp3 ibp_dac_q ibp_dac_q vdd vdd sg13_lv_pmos w=4u l=0.5u
xdp4 ibp_det ibp_det vdd vdd sg13_lv_pmos w=8u l=1u ng=2
.ends bias_loads

* ramped copy, started by its own start-up circuit
vramp vdd 0 pwl(0 0 100u {vdd} 120u {vdd})
xbias n1 n2 n3 p1 p2 p3 p4 vdd 0 bias
vref n3 n3s 0
xload n1 n2 n3s p1 p2 p3 p4 vdd 0 bias_loads

* forced copy at the full supply, its core set on by initial conditions
vfull vddf 0 {vdd}
xbiasf f1 f2 f3 g1 g2 g3 g4 vddf 0 bias
vreff f3 f3s 0
xloadf f1 f2 f3s g1 g2 g3 g4 vddf 0 bias_loads
.ic v(xbiasf.vn)=0.5 v(xbiasf.vp)=0.46 v(xbiasf.vpc)=0.15

.control
save i(vref) i(vreff)
tran 100n 120u 0 100n uic
meas tran iref_ramp avg i(vref) from=110u to=120u
meas tran iref_forced avg i(vreff) from=110u to=120u
let ratio = iref_ramp/iref_forced
let ramp_ua = 1e6*iref_ramp
echo "iref_ramp_ua = $&ramp_ua"
echo "iref_ratio = $&ratio"
.endc
.end
