// mcml_bias function

// The bias has no logic: VRFN and VRFP are analog nets, judged by the bias bench.
`timescale 1ns/1ps
`celldefine
module mcml_bias (IREF, SLEEP, VRFN, VRFP);
  input IREF, SLEEP;
  inout VRFN, VRFP;
endmodule
`endcelldefine
