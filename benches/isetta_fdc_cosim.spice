.subckt isetta_fdc_cosim clk en qa1 qa2 qa3 qa4 qa5 qa6 qa7 qb1 qb2 qb3 qb4 qb5 qb6 qb7 oa1 oa2 oa3 oa4 oa5 oa6 oa7 ob1 ob2 ob3 ob4 ob5 ob6 ob7 code0 code1 code2 code3 valid vdd vss

* INPUT BRIDGES
* Both bridges take their levels from vss, so that the view follows the bench's ground.
ain [%vd(clk vss) %vd(en vss)
+ %vd(qa1 vss) %vd(qa2 vss) %vd(qa3 vss) %vd(qa4 vss) %vd(qa5 vss) %vd(qa6 vss) %vd(qa7 vss)
+ %vd(qb1 vss) %vd(qb2 vss) %vd(qb3 vss) %vd(qb4 vss) %vd(qb5 vss) %vd(qb6 vss) %vd(qb7 vss)
+ %vd(oa1 vss) %vd(oa2 vss) %vd(oa3 vss) %vd(oa4 vss) %vd(oa5 vss) %vd(oa6 vss) %vd(oa7 vss)
+ %vd(ob1 vss) %vd(ob2 vss) %vd(ob3 vss) %vd(ob4 vss) %vd(ob5 vss) %vd(ob6 vss) %vd(ob7 vss)]
+ [d_clk d_en d_qa1 d_qa2 d_qa3 d_qa4 d_qa5 d_qa6 d_qa7 d_qb1 d_qb2 d_qb3 d_qb4 d_qb5 d_qb6 d_qb7
+ d_oa1 d_oa2 d_oa3 d_oa4 d_oa5 d_oa6 d_oa7 d_ob1 d_ob2 d_ob3 d_ob4 d_ob5 d_ob6 d_ob7]
+ fdc_in
.model fdc_in adc_bridge in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=50p fall_delay=50p

* LOGIC
alogic [d_clk d_en d_qa1 d_qa2 d_qa3 d_qa4 d_qa5 d_qa6 d_qa7 d_qb1 d_qb2 d_qb3 d_qb4 d_qb5 d_qb6 d_qb7
+ d_oa1 d_oa2 d_oa3 d_oa4 d_oa5 d_oa6 d_oa7 d_ob1 d_ob2 d_ob3 d_ob4 d_ob5 d_ob6 d_ob7]
+ [d_code0 d_code1 d_code2 d_code3 d_valid] fdc_logic
.model fdc_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/isetta_fdc.vvp"] delay=100p

* OUTPUT BRIDGES
aout [d_code0 d_code1 d_code2 d_code3 d_valid]
+ [%vd(code0 vss) %vd(code1 vss) %vd(code2 vss) %vd(code3 vss) %vd(valid vss)] fdc_out
.model fdc_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=100p t_fall=100p

.ends isetta_fdc_cosim
