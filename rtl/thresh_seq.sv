// Wake-up sequencer of the threshold channel
module thresh_seq #(
    // clamp released at edge 2 + N_CLAMP after sleep falls (cycle 40, about 0.8 us)
    parameter int N_CLAMP = 38,
    // ready raised at edge 2 + N_READY after sleep falls (cycle 90, 1.8 us), 0.54 us after the
    // slowest wake run settles (ff_hot, doc/design_notes.md, Wake with the sequencer acting)
    parameter int N_READY = 88
) (
    input  logic clk,      // 50 MHz, free-running
    input  logic rst_n,    // asynchronous reset, low active
    input  logic sleep,    // high while the core is power-gated, asynchronous
    output logic bias_en,  // enables the header and the biases
    output logic clamp,    // holds outp and outn at vss while high
    output logic ready     // the threshold is settled
);
  // Edges after sleep falls: 1 and 2 synchronise it, 3 raises bias_en with count 1,
  // 2 + N_CLAMP releases the clamp and 2 + N_READY raises ready, which stops the gated clock.
  // Flops: 2 synchroniser, 7 count, 3 outputs.
  localparam int COUNT_BITS = 7;
  localparam logic [COUNT_BITS-1:0] CLAMP_COUNT = COUNT_BITS'(N_CLAMP);
  localparam logic [COUNT_BITS-1:0] READY_COUNT = COUNT_BITS'(N_READY);

  initial begin
    if (N_READY >= 2 ** COUNT_BITS || N_CLAMP >= N_READY || N_CLAMP < 1)
      $error("thresh_seq: N_CLAMP %0d and N_READY %0d out of range", N_CLAMP, N_READY);
  end

  // two-flop synchroniser of the asynchronous sleep, set by reset
  logic sleep_meta, sleep_sync;
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sleep_meta <= 1'b1;
      sleep_sync <= 1'b1;
    end else begin
      sleep_meta <= sleep;
      sleep_sync <= sleep_meta;
    end
  end

  logic [COUNT_BITS-1:0] count;
  logic [COUNT_BITS-1:0] count_next;
  logic ready_held;
  logic asleep_idle, awake_done, run;

  // Run the gated clock only while an output must still move, so that only the
  // synchroniser is clocked in sleep.
  assign asleep_idle = sleep_sync && (count == '0) && !bias_en && clamp && !ready_held;
  assign awake_done  = !sleep_sync && ready_held;
  assign run         = !(asleep_idle || awake_done);

  // Reset needs no synchroniser of its own. It leaves the synchroniser at asleep, where every
  // gated flop's next value is its reset value and the gated clock is off, so a release near
  // an edge can only disturb the synchroniser's first stage.
  logic gated_clk;
  thresh_clock_gate u_gate (
      .clk      (clk),
      .enable   (run),
      .gated_clk(gated_clk)
  );

  assign count_next = (count == READY_COUNT) ? count : count + 1'b1;

  always_ff @(posedge gated_clk or negedge rst_n) begin
    if (!rst_n) begin
      count      <= '0;
      bias_en    <= 1'b0;
      clamp      <= 1'b1;
      ready_held <= 1'b0;
    end else if (sleep_sync) begin
      count      <= '0;
      bias_en    <= 1'b0;
      clamp      <= 1'b1;
      ready_held <= 1'b0;
    end else begin
      count      <= count_next;
      bias_en    <= 1'b1;
      clamp      <= (count_next < CLAMP_COUNT);
      ready_held <= (count_next >= READY_COUNT);
    end
  end

  // drop ready with sleep itself, ahead of the synchroniser
  assign ready = ready_held & ~sleep;
endmodule
