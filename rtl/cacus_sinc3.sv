module cacus_sinc3 #(
    parameter int INPUT_WIDTH = 4,
    parameter int WIDTH = 28
) (
    input logic clk,
    input logic rst_n,
    input logic [INPUT_WIDTH-1:0] sample,
    output logic [WIDTH-1:0] data,
    output logic valid
);

  logic [1:0] reset_sync;
  logic reset;
  logic [7:0] count;
  logic enable;
  logic [WIDTH-1:0] integrator1, integrator2, integrator3;
  logic [WIDTH-1:0] delay1, delay2, delay3;
  logic [WIDTH-1:0] comb1, comb2, comb3;

  // asynchronous assert, synchronous release
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};
  end
  assign reset = !reset_sync[1];

  // integrators at the modulator clock; wrap-around cancels in the combs
  always_ff @(posedge clk or posedge reset) begin
    if (reset) begin
      integrator1 <= '0;
      integrator2 <= '0;
      integrator3 <= '0;
    end else begin
      integrator1 <= integrator1 + WIDTH'(sample);
      integrator2 <= integrator2 + integrator1;
      integrator3 <= integrator3 + integrator2;
    end
  end

  // decimation by 256
  always_ff @(posedge clk or posedge reset) begin
    if (reset) count <= '0;
    else count <= count + 8'd1;
  end
  assign enable = (count == 8'd255);

  // combs on the clock enable
  assign comb1 = integrator3 - delay1;
  assign comb2 = comb1 - delay2;
  assign comb3 = comb2 - delay3;

  always_ff @(posedge clk or posedge reset) begin
    if (reset) begin
      delay1 <= '0;
      delay2 <= '0;
      delay3 <= '0;
      data <= '0;
      valid <= 1'b0;
    end else begin
      valid <= enable;
      if (enable) begin
        delay1 <= integrator3;
        delay2 <= comb1;
        delay3 <= comb2;
        data <= comb3;
      end
    end
  end

endmodule
