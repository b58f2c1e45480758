module cacus_dither #(
    parameter logic [22:0] SEED = 23'h3A5C96
) (
    input logic clk,
    input logic rst_n,
    input logic enable,
    output logic dith
);

  logic [1:0] reset_sync;
  logic reset;
  logic [22:0] state;

  if (SEED == '0) begin : g_seed
    $error("the dither seed must not be zero");
  end

  // asynchronous assert, synchronous release
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};
  end
  assign reset = !reset_sync[1];

  // x^23 + x^18 + 1; held at the seed while enable is low
  always_ff @(posedge clk or posedge reset) begin
    if (reset) state <= SEED;
    else if (!enable) state <= SEED;
    else state <= {state[21:0], state[22] ^ state[17]};
  end

  assign dith = state[22];

endmodule
