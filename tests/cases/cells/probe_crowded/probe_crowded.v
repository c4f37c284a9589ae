// probe_crowded ports

module probe_crowded (A, B, Y);
  input A, B;
  output Y;
endmodule
