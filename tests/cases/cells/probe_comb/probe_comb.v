// probe_comb ports

module probe_comb (A, B, Y);
  input A, B;
  output Y;
endmodule
