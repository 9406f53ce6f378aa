// Functional models of the kahv row cells. Timing comes with the Liberty tables.
`timescale 1ns/10ps

`celldefine
module kahv_inv_1 (A, Y);
  input A;
  output Y;

  not (Y, A);
endmodule
`endcelldefine

`celldefine
module kahv_tap ();
endmodule
`endcelldefine

`celldefine
module kahv_fill_1 ();
endmodule
`endcelldefine
