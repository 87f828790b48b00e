// Oropipe correction logic testbench

`timescale 1ns / 1ps

module oropipe_dec_tb;

  parameter int BACKEND_LATENCY = 4;
  parameter real PERIOD_NS = 25.0;

  // d1 d0 change half a period and up to 3 ns after the rise of p1
  localparam real D_UNKNOWN_NS = 0.5 * PERIOD_NS;
  localparam real D_VALID_NS = 0.5 * PERIOD_NS + 3.0;
  localparam real BACKEND_NS = 2.0;
  localparam real CHECK_NS = PERIOD_NS - 2.0;

  logic       p1 = 1'b0;
  logic       rst_n = 1'b0;
  logic       d1 = 1'b0;
  logic       d0 = 1'b1;
  logic [6:0] backend = 7'd0;
  logic [7:0] code;

  int vector_d1[$];
  int vector_d0[$];
  int vector_backend[$];
  int vector_code[$];
  int vector_line[$];
  int lines = 0;
  int failures = 0;
  int checked = 0;

  oropipe_dec #(.BACKEND_LATENCY(BACKEND_LATENCY)) dut (
    .p1(p1), .rst_n(rst_n), .d1(d1), .d0(d0), .backend(backend), .code(code)
  );

  // read the model's vectors
  task automatic read_vectors(input string path);
    int file;
    int number = 0;
    int count;
    int a, b, c, e;
    string line;
    string extra;

    file = $fopen(path, "r");
    if (file == 0) begin
      $fatal(1, "cannot open vector file %s", path);
    end
    while ($fgets(line, file) > 0) begin
      number++;
      if (line.len() > 0 && line.substr(0, 0) == "#") continue;
      lines++;
      extra = "";
      count = $sscanf(line, "%d %d %d %d %s", a, b, c, e, extra);
      if (count != 4 || a < 0 || a > 1 || b < 0 || b > 1 || c < 0 || c > 127 || e < 0 || e > 255) begin
        $display("ERROR unreadable vector at line %0d: %s", number, line);
        continue;
      end
      vector_d1.push_back(a);
      vector_d0.push_back(b);
      vector_backend.push_back(c);
      vector_code.push_back(e);
      vector_line.push_back(number);
    end
    $fclose(file);
    $display("read %0d vectors from %0d data lines of %s", vector_code.size(), lines, path);
    if (vector_code.size() == 0) $fatal(1, "no vectors in %s", path);
    if (vector_code.size() < lines) $fatal(1, "%0d lines of %s are not vectors", lines - vector_code.size(), path);
  endtask

  always #(PERIOD_NS / 2.0) p1 = ~p1;

  initial begin
    string path;
    int total;
    int next_stage;
    int next_backend;
    int expected;

    if (!$value$plusargs("vectors=%s", path)) path = "tests/cases/dec_vectors.txt";
    read_vectors(path);
    total = vector_code.size();

    // hold reset for two cycles
    repeat (2) @(posedge p1);
    #(D_VALID_NS) rst_n = 1'b1;

    // run one cycle for each vector, then drain the latency
    for (int cycle = -1; cycle < total + BACKEND_LATENCY; cycle++) begin
      next_stage = cycle + 1;
      next_backend = cycle + 1 - BACKEND_LATENCY;
      expected = cycle - BACKEND_LATENCY;

      @(posedge p1);

      // drive the back end code for the next rise after its clock-to-output
      #(BACKEND_NS);
      backend = (next_backend >= 0 && next_backend < total) ? 7'(vector_backend[next_backend]) : 7'd0;

      // make the stage code unknown while the latch is open, then hold it through the next rise
      #(D_UNKNOWN_NS - BACKEND_NS);
      {d1, d0} = 2'bxx;
      #(D_VALID_NS - D_UNKNOWN_NS);
      if (next_stage < total) {d1, d0} = {1'(vector_d1[next_stage]), 1'(vector_d0[next_stage])};
      else {d1, d0} = 2'b01;

      // compare late in the cycle
      #(CHECK_NS - D_VALID_NS);
      if (expected >= 0 && expected < total) begin
        checked++;
        if (code !== 8'(vector_code[expected])) begin
          failures++;
          $display("FAIL vector %0d (line %0d): d1 d0 %0d%0d, backend %0d, code %0d, expected %0d",
                   expected + 1, vector_line[expected], vector_d1[expected], vector_d0[expected],
                   vector_backend[expected], code, vector_code[expected]);
        end
      end
    end

    $display("lines %0d vectors %0d checked %0d failures %0d", lines, total, checked, failures);
    $finish(0);
  end

endmodule
