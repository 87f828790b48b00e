// Oropipe digital error correction

module oropipe_dec #(
  // p1 cycles from the capture of d1 d0 to the back end's code of the same sample
  parameter int BACKEND_LATENCY = 4
) (
  input  logic       p1,
  input  logic       rst_n,
  input  logic       d1,
  input  logic       d0,
  input  logic [6:0] backend,
  output logic [7:0] code
);

  localparam logic [8:0] CODE_MAX = 9'd255;

  logic [1:0] stage_code [BACKEND_LATENCY];
  logic [8:0] sum;

  // capture the held code and delay it to the back end
  always_ff @(posedge p1 or negedge rst_n) begin
    if (!rst_n) begin
      for (int i = 0; i < BACKEND_LATENCY; i++) stage_code[i] <= 2'b01;
    end else begin
      stage_code[0] <= {d1, d0};
      for (int i = 1; i < BACKEND_LATENCY; i++) stage_code[i] <= stage_code[i - 1];
    end
  end

  // add with the 64-code overlap, then saturate
  assign sum = {1'b0, stage_code[BACKEND_LATENCY - 1], 6'd0} + {2'b00, backend};

  always_ff @(posedge p1 or negedge rst_n) begin
    if (!rst_n) code <= 8'd0;
    else        code <= (sum > CODE_MAX) ? CODE_MAX[7:0] : sum[7:0];
  end

  // refuse a latency that leaves no register
  if (BACKEND_LATENCY < 1) begin : latency_check
    $error("BACKEND_LATENCY must be at least 1");
  end

endmodule
