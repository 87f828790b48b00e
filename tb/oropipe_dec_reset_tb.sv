// Oropipe correction logic reset test

`timescale 1ns / 1ps

module oropipe_dec_reset_tb;

  parameter int BACKEND_LATENCY = 4;
  parameter real PERIOD_NS = 25.0;

  logic       p1 = 1'b0;
  logic       rst_n;
  logic       d1;
  logic       d0;
  logic [6:0] backend;
  logic [7:0] code;
  logic [7:0] unknown = 8'd0;

  oropipe_dec #(.BACKEND_LATENCY(BACKEND_LATENCY)) dut (
    .p1(p1), .rst_n(rst_n), .d1(d1), .d0(d0), .backend(backend), .code(code)
  );

  // mark every output bit that is x or z
  task automatic look(input string when);
    logic [7:0] bad;
    for (int i = 0; i < 8; i++) bad[i] = (code[i] === 1'bx || code[i] === 1'bz);
    if (bad != 0) $display("unknown code bits %b %s", bad, when);
    unknown |= bad;
  endtask

  initial begin
    // assert reset with no clock edge and unknown inputs
    #5 rst_n = 1'b0;
    #5 look("with reset asserted before any clock edge");

    // clock the unknown inputs while reset is held
    repeat (3) begin
      #(PERIOD_NS / 2.0) p1 = 1'b1;
      #(PERIOD_NS / 2.0) p1 = 1'b0;
      look("with the clock running in reset");
    end

    // release reset with known inputs and watch the pipeline fill
    {d1, d0} = 2'b10;
    backend = 7'd100;
    #1 rst_n = 1'b1;
    repeat (BACKEND_LATENCY + 2) begin
      #(PERIOD_NS / 2.0) p1 = 1'b1;
      #1 look("in the cycles after reset");
      #(PERIOD_NS / 2.0 - 1.0) p1 = 1'b0;
    end

    $display("unknown %0d", $countones(unknown));
    $finish(0);
  end

endmodule
