* PFAL setup and hold: kahv_pfal_and2_1

* Each case is named by its tested pin and load. The tested rail's partner is
* the shared rail, and the other pair is held at 1 so that the tested rail
* alone decides the outputs. d is Y when A or B is tested, else Y_N.
Vtest_a_1f test_a_1f 0 0
Xa_1f test_a_1f partner high vss pc d_a_1f o_a_1f vdd vss kahv_pfal_and2_1
Xa_1f_load d_a_1f o_a_1f output_load c=1f
Vtest_a_10f test_a_10f 0 0
Xa_10f test_a_10f partner high vss pc d_a_10f o_a_10f vdd vss kahv_pfal_and2_1
Xa_10f_load d_a_10f o_a_10f output_load c=10f
Vtest_a_50f test_a_50f 0 0
Xa_50f test_a_50f partner high vss pc d_a_50f o_a_50f vdd vss kahv_pfal_and2_1
Xa_50f_load d_a_50f o_a_50f output_load c=50f
Vtest_b_1f test_b_1f 0 0
Xb_1f high vss test_b_1f partner pc d_b_1f o_b_1f vdd vss kahv_pfal_and2_1
Xb_1f_load d_b_1f o_b_1f output_load c=1f
Vtest_b_10f test_b_10f 0 0
Xb_10f high vss test_b_10f partner pc d_b_10f o_b_10f vdd vss kahv_pfal_and2_1
Xb_10f_load d_b_10f o_b_10f output_load c=10f
Vtest_b_50f test_b_50f 0 0
Xb_50f high vss test_b_50f partner pc d_b_50f o_b_50f vdd vss kahv_pfal_and2_1
Xb_50f_load d_b_50f o_b_50f output_load c=50f
Vtest_an_1f test_an_1f 0 0
Xan_1f partner test_an_1f high vss pc o_an_1f d_an_1f vdd vss kahv_pfal_and2_1
Xan_1f_load d_an_1f o_an_1f output_load c=1f
Vtest_an_10f test_an_10f 0 0
Xan_10f partner test_an_10f high vss pc o_an_10f d_an_10f vdd vss kahv_pfal_and2_1
Xan_10f_load d_an_10f o_an_10f output_load c=10f
Vtest_an_50f test_an_50f 0 0
Xan_50f partner test_an_50f high vss pc o_an_50f d_an_50f vdd vss kahv_pfal_and2_1
Xan_50f_load d_an_50f o_an_50f output_load c=50f
Vtest_bn_1f test_bn_1f 0 0
Xbn_1f high vss partner test_bn_1f pc o_bn_1f d_bn_1f vdd vss kahv_pfal_and2_1
Xbn_1f_load d_bn_1f o_bn_1f output_load c=1f
Vtest_bn_10f test_bn_10f 0 0
Xbn_10f high vss partner test_bn_10f pc o_bn_10f d_bn_10f vdd vss kahv_pfal_and2_1
Xbn_10f_load d_bn_10f o_bn_10f output_load c=10f
Vtest_bn_50f test_bn_50f 0 0
Xbn_50f high vss partner test_bn_50f pc o_bn_50f d_bn_50f vdd vss kahv_pfal_and2_1
Xbn_50f_load d_bn_50f o_bn_50f output_load c=50f

.control
set cell = and2
set cases = ( a_1f a_10f a_50f b_1f b_10f b_50f an_1f an_10f an_50f bn_1f bn_10f bn_50f )
* C2 shows at 10 fF. C1 shows at the lightest load where one device drives d:
* a rising A or B lifts Y through two NMOS in series and stays below the highest 0.
compose c1_cases values 0 0 0 0 0 0 1 0 0 1 0 0
compose c2_cases values 0 1 0 0 1 0 0 1 0 0 1 0
.endc

.include pfal_setup_hold.inc
.end
