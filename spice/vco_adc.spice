* VCO ADC analog top

.subckt vco_adc vin ibias clk kick q0 q1 q2 q3 p1 n1 p2 n2 p3 n3 p4 n4 vring vdd vss
xbias ibias nbias pbias tail_bias vdd vss bias_mirror
xfeed vin vring nbias pbias vdd vss feed
xcore clk kick tail_bias q0 q1 q2 q3 p1 n1 p2 n2 p3 n3 p4 n4 vring vdd vss vco_core

* Estimated wire loads
* The feed sits beside the core, so vring and the bias lines run about 100 um
cw_vring vring vss 20f
cw_nbias nbias vss 10f
cw_pbias pbias vss 10f
cw_tail_bias tail_bias vss 15f
* The samplers' outputs run about 50 um to the logic
cw_q0 q0 vss 5f
cw_q1 q1 vss 5f
cw_q2 q2 vss 5f
cw_q3 q3 vss 5f
.ends
