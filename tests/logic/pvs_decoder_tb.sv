// Decoder vector bench
`timescale 1ns / 1ps

module pvs_decoder_tb;

  localparam int REPORT_LIMIT = 20;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        wr_en = 1'b0;
  logic [5:0]  wr_addr = '0;
  logic [13:0] wr_data = '0;
  logic [13:0] rd_data;
  logic [5:0]  state = '0;
  logic        apply = 1'b0;
  logic        sign_i;
  logic [5:0]  code_i;
  logic        sign_q;
  logic [5:0]  code_q;

  int file;
  int fields;
  logic        next_rst_n, next_wr_en, next_apply;
  logic [5:0]  next_wr_addr, next_state;
  logic [13:0] next_wr_data, want_read, want_entry;

  int mismatches = 0;
  int checked = 0;

  pvs_decoder dut (.*);

  always #5 clk = ~clk;

  task automatic compare(input int vector, input string name, input logic [13:0] actual,
                         input logic [13:0] wanted);
    if (actual !== wanted) begin
      mismatches++;
      if (mismatches <= REPORT_LIMIT)
        $display("vector %0d: %s is %0h, expected %0h", vector, name, actual, wanted);
    end
  endtask

  task automatic read_vector;
    fields = $fscanf(file, "%h %h %h %h %h %h %h %h\n", next_rst_n, next_wr_en, next_wr_addr,
                     next_wr_data, next_state, next_apply, want_read, want_entry);
  endtask

  initial begin
    string path;

    // Open the vectors
    if (!$value$plusargs("vectors=%s", path))
      $fatal(1, "no +vectors=FILE given");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "cannot open %s", path);
    $display("reading vectors from %s", path);

    read_vector();
    while (fields != -1) begin
      // Refuse a short or unknown vector. Icarus 12 and 13 give 1 from $isunknown of a
      // concatenation even when every bit is known, so the fields are tested through their XOR.
      if (fields != 8 || (^{next_rst_n, next_wr_en, next_wr_addr, next_wr_data, next_state,
                            next_apply, want_read, want_entry}) === 1'bx)
        $fatal(1, "%s: vector %0d is garbled", path, checked);

      // Drive between rising edges
      @(negedge clk);
      rst_n   = next_rst_n;
      wr_en   = next_wr_en;
      wr_addr = next_wr_addr;
      wr_data = next_wr_data;
      state   = next_state;
      apply   = next_apply;

      // Check before the next rising edge, so a reset is seen without a clock
      #2;
      compare(checked, "rd_data", rd_data, want_read);
      compare(checked, "sign_i", 14'(sign_i), 14'(want_entry[13]));
      compare(checked, "code_i", 14'(code_i), 14'(want_entry[12:7]));
      compare(checked, "sign_q", 14'(sign_q), 14'(want_entry[6]));
      compare(checked, "code_q", 14'(code_q), 14'(want_entry[5:0]));
      checked++;
      if (checked % 100 == 0)
        $display("checked %0d vectors, %0d mismatches", checked, mismatches);
      read_vector();
    end

    $fclose(file);
    $display("checked = %0d", checked);
    $display("mismatches = %0d", mismatches);
    $finish;
  end

endmodule
