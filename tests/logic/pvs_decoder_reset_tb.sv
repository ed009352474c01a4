// Decoder outputs after reset
`timescale 1ns / 1ps

module pvs_decoder_reset_tb;

  localparam int REPORT_LIMIT = 20;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        wr_en = 1'b0;
  logic [5:0]  wr_addr = '0;
  logic [13:0] wr_data = 'x;
  logic [13:0] rd_data;
  logic [5:0]  state = 'x;
  logic        apply = 1'bx;
  logic        sign_i;
  logic [5:0]  code_i;
  logic        sign_q;
  logic [5:0]  code_q;

  int unknown = 0;
  int samples = 0;

  pvs_decoder dut (.*);

  always #5 clk = ~clk;

  task automatic count(input string name, input logic [13:0] value, input string when);
    samples++;
    if ($isunknown(value)) begin
      unknown++;
      if (unknown <= REPORT_LIMIT)
        $display("%s: %s is %b", when, name, value);
    end
  endtask

  task automatic sample(input string when);
    count("sign_i", 14'(sign_i), when);
    count("code_i", 14'(code_i), when);
    count("sign_q", 14'(sign_q), when);
    count("code_q", 14'(code_q), when);
    count("rd_data", rd_data, when);
  endtask

  initial begin
    // Assert reset between edges
    #3 rst_n = 1'b0;
    #1 sample("reset asserted");
    $display("reset asserted at %0d ns", $time);

    // Clock the held reset with state, apply and wr_data unknown
    repeat (3) begin
      @(negedge clk);
      sample("reset held");
    end

    // Release reset with apply low
    @(negedge clk);
    rst_n = 1'b1;
    apply = 1'b0;
    state = '0;
    $display("reset released at %0d ns", $time);
    repeat (2) begin
      @(negedge clk);
      sample("after release");
    end

    // Step every state and read every entry
    for (int index = 0; index < 64; index++) begin
      @(negedge clk);
      wr_addr = 6'(index);
      state = 6'(index);
      apply = 1'b1;
      #2 sample($sformatf("state %0d", index));
    end
    @(negedge clk);
    apply = 1'b0;
    repeat (2) begin
      @(negedge clk);
      sample("after the last state");
    end

    $display("samples = %0d", samples);
    $display("unknown_after_reset = %0d", unknown);
    $finish;
  end

endmodule
