// Row clock gate for simulation
`timescale 1ns / 1ps

// Behaves as sg13g2_lgcp_1, which the flow places through its OPENROAD_CLKGATE mapping
module OPENROAD_CLKGATE (
  input  logic CK,
  input  logic E,
  output logic GCK
);

  logic enable_q;

  // Enable latch, open while the clock is low
  always_latch begin
    if (!CK)
      enable_q <= E;
  end

  assign GCK = CK & enable_q;

endmodule
