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

  logic [13:0]       word_q;
  logic [63:0][13:0] stored;
  logic [13:0]       entry_word;
  logic [5:0]        state_q;
  logic              taken_q;
  logic [13:0]       entry_q;

  // Write word, registered on the free clock
  // A row gate stays open for the high half cycle after its write edge, and wr_data
  // changes 1 ns into it, so the latches take the word from this register instead.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      word_q <= '0;
    else
      word_q <= wr_data;
  end

  for (genvar row = 0; row < 64; row++) begin : rows
    logic        row_clock;
    logic [13:0] latch_q;

    // Row clock gate
    OPENROAD_CLKGATE gate (.CK(clk), .E(wr_en && wr_addr == 6'(row)), .GCK(row_clock));

    // Row latches
    // The latches reset only to 0, so each row holds the ones of its ideal entry inverted.
    // Synthesis reads a reset latch as a plain latch behind reset logic, so the kit's
    // reset latch is placed by name there.
`ifdef SYNTHESIS
    for (genvar index = 0; index < 14; index++) begin : bits
      sg13g2_dlhrq_1 latch (
        .D       (word_q[index] ^ reset_entry(6'(row))[index]),
        .GATE    (row_clock),
        .RESET_B (rst_n),
        .Q       (latch_q[index])
      );
    end
`else
    always_latch begin
      if (!rst_n)
        latch_q <= '0;
      else if (row_clock)
        latch_q <= word_q ^ reset_entry(6'(row));
    end
`endif

    assign stored[row] = latch_q;
  end

  // Read port
  // One tree serves the read-back and the output register. It reads at the taken state in
  // the cycle after an apply, which is the only cycle the output register loads, and at
  // wr_addr in every other, so rd_data shows the applied entry for that one cycle.
  // The tree is an AND-OR on one-hot selects, about 60 % of the area of a tree of
  // sg13g2_mux4_1. The flow's mapper turns a described tree into larger NAND and
  // NOR trees, so the first level is placed by name.
  logic [5:0]        read_address;
  logic [63:0]       read_select;
  logic [31:0][13:0] read_pair_n;

  assign read_address = taken_q ? state_q : wr_addr;

  always_comb begin
    for (int row = 0; row < 64; row++)
      read_select[row] = read_address == 6'(row);
  end

  for (genvar pair = 0; pair < 32; pair++) begin : pairs
`ifdef SYNTHESIS
    for (genvar index = 0; index < 14; index++) begin : bits
      sg13g2_a22oi_1 read (
        .A1 (stored[2 * pair][index]),
        .A2 (read_select[2 * pair]),
        .B1 (stored[2 * pair + 1][index]),
        .B2 (read_select[2 * pair + 1]),
        .Y  (read_pair_n[pair][index])
      );
    end
`else
    assign read_pair_n[pair] = ~(stored[2 * pair] & {14{read_select[2 * pair]}} |
                                 stored[2 * pair + 1] & {14{read_select[2 * pair + 1]}});
`endif
  end

  always_comb begin
    entry_word = '1;
    for (int pair = 0; pair < 32; pair++)
      entry_word &= read_pair_n[pair];
    entry_word = ~entry_word ^ reset_entry(read_address);
  end

  assign rd_data = entry_word;

  // State register
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state_q <= 6'd0;
      taken_q <= 1'b0;
    end else begin
      taken_q <= apply;
      if (apply)
        state_q <= state;
    end
  end

  // Output register, one edge after a taken state
  // A write or a reload of the table leaves the outputs alone until the next apply.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      entry_q <= reset_entry(6'd0);
    else if (taken_q)
      entry_q <= entry_word;
  end

  assign {sign_i, code_i, sign_q, code_q} = entry_q;

endmodule
