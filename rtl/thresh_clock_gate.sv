// Latch-based clock gate
// The enable is taken while the clock is low and held while it is high, so the gated
// clock has no glitch. Synthesis on sky130hd maps it to a low-transparent latch and an AND.
module thresh_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated_clk
);
  logic enable_held;

  always_latch begin
    if (!clk) enable_held = enable;
  end

  assign gated_clk = clk & enable_held;
endmodule
