// probe_buf function
module probe_buf (A, Y);
  input A;
  output Y;
  assign Y = A;
endmodule
