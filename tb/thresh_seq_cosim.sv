// thresh_seq for d_cosim

// d_cosim hands its first listed node to the vector's top bit, so the wake bench lists
// clk, rst_n, sleep and bias_en, clamp, ready in that order.
module thresh_seq_cosim (
    input  logic [2:0] inputs,
    output logic [2:0] outputs
);
  thresh_seq u_seq (
      .clk    (inputs[2]),
      .rst_n  (inputs[1]),
      .sleep  (inputs[0]),
      .bias_en(outputs[2]),
      .clamp  (outputs[1]),
      .ready  (outputs[0])
  );
endmodule
