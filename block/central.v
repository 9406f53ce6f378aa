// Central-cell block: static buffers make the dual-rail pairs, four clamped PFAL stages on PC0 to PC3,
// and static readers at the outputs. Inputs may change only while PC0 is low.
module central (a, b, PC0, PC1, PC2, PC3, z, z_n);
  input a, b, PC0, PC1, PC2, PC3;
  output z, z_n;
  wire a_n, a_t, b_n, b_t;
  wire y0, y0_n, y1, y1_n, y2, y2_n, y3, y3_n;

  // dual-rail pairs
  kahv_inv_1 ia0 (.A(a), .Y(a_n));
  kahv_inv_1 ia1 (.A(a_n), .Y(a_t));
  kahv_inv_1 ib0 (.A(b), .Y(b_n));
  kahv_inv_1 ib1 (.A(b_n), .Y(b_t));

  // one stage per phase
  kahv_pfal_and2_1 s0 (.A(a_t), .A_N(a_n), .B(b_t), .B_N(b_n), .PC(PC0), .Y(y0), .Y_N(y0_n));
  kahv_pfal_inv_1 s1 (.A(y0), .A_N(y0_n), .PC(PC1), .Y(y1), .Y_N(y1_n));
  kahv_pfal_inv_1 s2 (.A(y1), .A_N(y1_n), .PC(PC2), .Y(y2), .Y_N(y2_n));
  // The last stage ANDs the rail with itself, so that the AND2 sits on PC3 too.
  kahv_pfal_and2_1 s3 (.A(y2), .A_N(y2_n), .B(y2), .B_N(y2_n), .PC(PC3), .Y(y3), .Y_N(y3_n));

  // static readers
  kahv_inv_1 oz0 (.A(y3_n), .Y(z));
  kahv_inv_1 oz1 (.A(y3), .Y(z_n));
endmodule
