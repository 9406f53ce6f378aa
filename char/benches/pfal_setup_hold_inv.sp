* PFAL setup and hold: kahv_pfal_inv_1

* Each case is named by its tested pin and load. With A tested, A_N is the
* partner and Y_N the output that A drives high, and the other way round.
Vtest_a_1f test_a_1f 0 0
Xa_1f test_a_1f partner pc o_a_1f d_a_1f vdd vss kahv_pfal_inv_1
Xa_1f_load d_a_1f o_a_1f output_load c=1f
Vtest_a_10f test_a_10f 0 0
Xa_10f test_a_10f partner pc o_a_10f d_a_10f vdd vss kahv_pfal_inv_1
Xa_10f_load d_a_10f o_a_10f output_load c=10f
Vtest_a_50f test_a_50f 0 0
Xa_50f test_a_50f partner pc o_a_50f d_a_50f vdd vss kahv_pfal_inv_1
Xa_50f_load d_a_50f o_a_50f output_load c=50f
Vtest_an_1f test_an_1f 0 0
Xan_1f partner test_an_1f pc d_an_1f o_an_1f vdd vss kahv_pfal_inv_1
Xan_1f_load d_an_1f o_an_1f output_load c=1f
Vtest_an_10f test_an_10f 0 0
Xan_10f partner test_an_10f pc d_an_10f o_an_10f vdd vss kahv_pfal_inv_1
Xan_10f_load d_an_10f o_an_10f output_load c=10f
Vtest_an_50f test_an_50f 0 0
Xan_50f partner test_an_50f pc d_an_50f o_an_50f vdd vss kahv_pfal_inv_1
Xan_50f_load d_an_50f o_an_50f output_load c=50f

.control
set cell = inv
set cases = ( a_1f a_10f a_50f an_1f an_10f an_50f )
* C1 shows at the lightest load and C2 at 10 fF
compose c1_cases values 1 0 0 1 0 0
compose c2_cases values 0 1 0 0 1 0
.endc

.include pfal_setup_hold.inc
.end
