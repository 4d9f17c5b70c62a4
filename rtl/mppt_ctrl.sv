module mppt_ctrl (
  input  logic clk,
  input  logic rst_n,
  input  logic cmp,
  input  logic vloc_low,
  input  logic vload_high,
  input  logic fix,
  input  logic top,
  input  logic bot,
  output logic sample,
  output logic strobe,
  output logic chop,
  output logic up,
  output logic dn,
  output logic coarse,
  output logic skip_n,
  output logic pgood
);

  // reset release
  // pgood waits four cycles after rst_n, so that the pump's preset, which pgood releases, has
  // brought vctrl to the middle of the range before the stage starts
  logic [1:0] settle;
  logic       ready;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      settle <= 2'd0;
      ready  <= 1'b0;
      pgood  <= 1'b0;
    end else begin
      settle <= settle + {1'b0, !ready};
      ready  <= ready || settle == 2'd3;
      pgood  <= ready;
    end

  // step sequencer
  // a step lasts 32 cycles, 64 when a cycle of it is skipped: from the pump to the strobe VLOAD,
  // the sampler's live filter and the comparator's preamplifiers settle in turn, about 12 us at
  // the top of the high range
  // A step that ends with top set also lasts 64 cycles. Its decision is forced downward, and
  // the next comparison, right after that reversal, would otherwise start while live still
  // moves from this step, near 5 MHz where 32 cycles are 6.4 us.
  logic [5:0] cycle;
  logic       skipped;
  logic       pump;
  logic       rising;
  logic       upward;
  logic       turned;
  logic       next_upward;
  logic       end_short;
  logic       hold_off;

  // a cycle is skipped while the local supply is low or the load rail is at its limit
  assign hold_off = vloc_low || vload_high;

  // A short step may only end when no cycle of it is skipped, and the strobe
  // cycle's own skip is only known from hold_off at the edge that starts it.
  assign end_short = !skipped && skip_n && !hold_off;

  // skip_n leaves reset one edge early so that it follows hold_off from the
  // first cycle with pgood high
  always_ff @(posedge clk or negedge ready)
    if (!ready)
      skip_n <= 1'b0;
    else
      skip_n <= !hold_off;

  // The first step counts as skipped, so it is a long one, and it does not pump. The hold
  // follows VLOAD for its first 32 cycles, while VLOAD and the front end settle from the stage's
  // start, so its comparison only sees the last of that settling. A later step clears skipped
  // with its strobe, so its sample lasts one cycle. cycle counts from 1.
  always_ff @(posedge clk or negedge pgood)
    if (!pgood) begin
      cycle   <= 6'd1;
      skipped <= 1'b1;
      sample  <= 1'b1;
      pump    <= 1'b0;
      strobe  <= 1'b0;
    end else begin
      cycle   <= strobe ? 6'd1 : cycle + 6'd1;
      skipped <= !strobe && (skipped || !skip_n);
      sample  <= strobe || (sample && skipped && !cycle[5]);
      pump    <= !skipped && !fix && (cycle == 6'd1 || cycle == 6'd2);
      strobe  <= cycle[4:0] == 5'd31 && (cycle[5] || end_short && !top);
    end

  // up and dn last two cycles, so the pump's 280 ns one-shot runs in full at the top of the
  // high range, where a cycle is 140 to 200 ns. They only change one edge after the direction does.
  assign up = pump && upward;
  assign dn = pump && !upward;

  // direction and chopping
  assign rising = cmp ^ chop;

  always_comb
    if (upward && top)
      next_upward = 1'b0;
    else if (!upward && bot)
      next_upward = 1'b1;
    else
      next_upward = rising ? upward : !upward;

  assign turned = strobe && (next_upward != upward);

  logic reversed;

  always_ff @(posedge clk or negedge pgood)
    if (!pgood) begin
      upward   <= 1'b1;
      chop     <= 1'b0;
      reversed <= 1'b0;
      coarse   <= 1'b1;
    end else begin
      if (strobe) begin
        upward <= next_upward;
        chop   <= !chop;
      end
      if (turned) begin
        reversed <= 1'b1;
        if (reversed)
          coarse <= 1'b0;
      end
    end

endmodule
