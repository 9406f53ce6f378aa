// Two PFAL inverters on PC0 and PC1 in turn, read by a static inverter
module pc_chain (A, A_N, PC0, PC1, Z);
  input A, A_N, PC0, PC1;
  output Z;
  wire y0, y0_n, y1, y1_n;

  kahv_pfal_inv_1 u0 (.A(A), .A_N(A_N), .PC(PC0), .Y(y0), .Y_N(y0_n));
  kahv_pfal_inv_1 u1 (.A(y0), .A_N(y0_n), .PC(PC1), .Y(y1), .Y_N(y1_n));
  kahv_inv_1 u2 (.A(y1), .Y(Z));
endmodule
