// Pohvim phase-state decoder
`timescale 1ns / 1ps

module pvs_decoder (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        wr_en,
  input  logic [5:0]  wr_addr,
  input  logic [13:0] wr_data,
  output logic [13:0] rd_data,
  input  logic [5:0]  state,
  input  logic        apply,
  output logic        sign_i,
  output logic [5:0]  code_i,
  output logic        sign_q,
  output logic [5:0]  code_q
);

  `include "pvs_reset_table.svh"

  logic [13:0] table_q [64];
  logic [5:0]  state_q;
  logic [13:0] entry_q;

  // Table, loaded with the ideal codes at reset
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int index = 0; index < 64; index++)
        table_q[index] <= reset_entry(6'(index));
    end else if (wr_en) begin
      table_q[wr_addr] <= wr_data;
    end
  end

  assign rd_data = table_q[wr_addr];

  // State register
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      state_q <= 6'd0;
    else if (apply)
      state_q <= state;
  end

  // Output register, one edge after the state
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      entry_q <= reset_entry(6'd0);
    else
      entry_q <= table_q[state_q];
  end

  assign {sign_i, code_i, sign_q, code_q} = entry_q;

endmodule
