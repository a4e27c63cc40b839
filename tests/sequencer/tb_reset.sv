`timescale 1ns/1ps

module tb_reset;

  logic       clk = 1'b0;
  logic       clock_on = 1'b0;
  logic       rst_n = 1'b1;
  logic [7:0] wstart = 8'd3;
  logic [3:0] wlen = 4'd5;
  logic [7:0] slen = 8'd20;
  logic [1:0] mode = 2'b01;
  logic       win_a, win_b, rst_a, rst_b, test_en, valid_a, valid_b, abut_idle;

  sequencer dut (.*);

  always #1.25 if (clock_on) clk = ~clk;

  logic [7:0] outputs;
  logic [7:0] unknown = '0;
  int samples = 0;
  string names [8] = '{"win_a", "win_b", "rst_a", "rst_b", "test_en", "valid_a", "valid_b",
                       "abut_idle"};

  assign outputs = {abut_idle, valid_b, valid_a, test_en, rst_b, rst_a, win_b, win_a};

  task automatic sample();
    for (int i = 0; i < 8; i++)
      if (outputs[i] === 1'bx || outputs[i] === 1'bz) unknown[i] = 1'b1;
    samples++;
  endtask

  initial begin
    // asserted before the first clock edge, so only the asynchronous path can clear the flops
    #1 rst_n = 1'b0;
    #1 sample();
    clock_on = 1'b1;
    repeat (8) begin
      @(negedge clk);
      sample();
    end

    // release, then past several frames
    rst_n = 1'b1;
    repeat (400) begin
      @(negedge clk);
      sample();
    end

    // asserted again between edges, while running
    #0.6 rst_n = 1'b0;
    #0.2 sample();
    repeat (4) begin
      @(negedge clk);
      sample();
    end
    rst_n = 1'b1;
    repeat (100) begin
      @(negedge clk);
      sample();
    end

    for (int i = 0; i < 8; i++)
      if (unknown[i]) $display("%s was unknown in at least one sample", names[i]);
    $display("%0d samples taken", samples);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
