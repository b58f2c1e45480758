module cacus_logic (
    input logic clk,
    input logic rst_n,
    input logic order2,
    input logic bs,
    output logic dith,
    output logic [24:0] data,
    output logic valid
);

  logic [3:0] sample;
  logic [27:0] sum;

  cacus_dither dither (
      .clk(clk),
      .rst_n(rst_n),
      .enable(order2),
      .dith(dith)
  );

  // The modulator retimes its decision and dith on one delayed clock, and bs is sampled here a period
  // later, while the lfsr still holds the dither bit of that period. sinc3(dith) / 8 is added without
  // taking off its mid-scale, to avoid a wrap below zero in a negative overload.
  assign sample = {bs, 2'b00, order2 & dith};

  cacus_sinc3 #(
      .INPUT_WIDTH(4),
      .WIDTH(28)
  ) decimator (
      .clk(clk),
      .rst_n(rst_n),
      .sample(sample),
      .data(sum),
      .valid(valid)
  );

  // eight times the word, so the dither's add-back is truncated to whole counts
  assign data = sum[27:3];

endmodule
