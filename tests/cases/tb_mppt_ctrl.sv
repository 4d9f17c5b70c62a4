`timescale 1ns / 1ps

module tb_mppt_ctrl;

  logic clk = 1'b0;
  logic rst_n;
  logic cmp = 1'b0;
  logic vloc_low = 1'b0;
  logic vload_high = 1'b0;
  logic fix = 1'b0;
  logic top = 1'b0;
  logic bot = 1'b0;
  wire  sample, strobe, chop, up, dn, coarse, skip_n, pgood;

  mppt_ctrl dut (
    .clk(clk), .rst_n(rst_n), .cmp(cmp), .vloc_low(vloc_low), .vload_high(vload_high), .fix(fix), .top(top), .bot(bot),
    .sample(sample), .strobe(strobe), .chop(chop), .up(up), .dn(dn), .coarse(coarse),
    .skip_n(skip_n), .pgood(pgood)
  );

  // 2 MHz, inputs change 100 ns after the rising edge, outputs are read at the falling edge
  always #250 clk = ~clk;

  integer checks = 0;
  integer errors = 0;

  task automatic check(input logic ok, input [8*64-1:0] what);
    checks = checks + 1;
    if (ok !== 1'b1) begin
      errors = errors + 1;
      if (errors <= 30)
        $display("ERROR %0t ns: %0s", $time, what);
    end
  endtask

  // comparator: latches on the strobe rising edge
  logic want_rise = 1'b1;

  always @(posedge strobe) #20 cmp = want_rise ^ chop;

  // expected state
  integer step_cycle = 0;
  logic   skipped = 1'b0;
  logic   exp_up = 1'b1;
  logic   exp_chop = 1'b0;
  integer reversals = 0;
  logic   fix_at_sample = 1'b0;
  logic   vloc_low_seen = 1'b0;
  logic   was_running = 1'b0;
  logic   first_step = 1'b1;

  // coverage
  integer steps = 0;
  integer short_steps = 0;
  integer long_steps = 0;
  integer late_skips = 0;
  integer kept [0:1];
  integer turned [0:1];
  integer top_turns = 0;
  integer bot_turns = 0;
  integer ends_ignored = 0;
  integer fixed_steps = 0;
  integer fine_steps = 0;
  integer resets = 0;

  initial begin
    kept[0] = 0; kept[1] = 0; turned[0] = 0; turned[1] = 0;
  end

  function automatic logic next_direction(input logic upward, input logic rising,
                                          input logic at_top, input logic at_bottom);
    if (upward && at_top)
      next_direction = 1'b0;
    else if (!upward && at_bottom)
      next_direction = 1'b1;
    else
      next_direction = rising ? upward : !upward;
  endfunction

  logic   last_cycle;
  logic   pumping;
  logic   fix_at_pump;
  logic   skip_at_sample;
  logic   rising;
  logic   turn;

  always @(negedge clk) begin
    check(^{sample, strobe, chop, up, dn, coarse, skip_n, pgood} !== 1'bx, "output is x or z");

    if (!pgood) begin
      check(!skip_n, "skip_n high in reset");
      check(!up && !dn && !strobe, "pump or strobe in reset");
      check(coarse && !chop, "coarse or chop wrong in reset");
      step_cycle = 0;
      // the first step after reset is a long one, without a pump
      skipped = 1'b1;
      first_step = 1'b1;
      exp_up = 1'b1;
      exp_chop = 1'b0;
      reversals = 0;
      was_running = 1'b0;
    end else begin
      check(skip_n === !vloc_low_seen, "skip_n does not follow vloc_low of the previous edge");
      check(sample === (step_cycle == 0 || (first_step && step_cycle <= 31)), "sample wrong");
      // the pump runs for the two cycles after the sample, the second one only if the sample
      // cycle was not skipped
      pumping = !first_step && (step_cycle == 1 && !fix_at_sample
                                || step_cycle == 2 && !fix_at_pump && !skip_at_sample);
      check(up === (pumping && exp_up), "up wrong");
      check(dn === (pumping && !exp_up), "dn wrong");
      check(chop === exp_chop, "chop did not toggle once a step");
      check(coarse === (reversals < 2), "coarse does not follow the reversal count");

      if (step_cycle == 0) begin
        fix_at_sample = fix;
        skip_at_sample = !skip_n;
      end
      if (step_cycle == 1)
        fix_at_pump = fix;
      if (step_cycle == 31 && skipped === 1'b0 && !skip_n)
        late_skips = late_skips + 1;
      skipped = skipped || !skip_n;
      // a step that would end with top set runs on to 64 cycles
      last_cycle = (step_cycle == 31 && !skipped && !top) || step_cycle == 63;
      check(strobe === last_cycle, "strobe not in the last cycle of the step");

      if (last_cycle) begin
        rising = cmp ^ chop;
        turn = next_direction(exp_up, rising, top, bot) != exp_up;
        if (exp_up && top)
          top_turns = top_turns + 1;
        else if (!exp_up && bot)
          bot_turns = bot_turns + 1;
        else begin
          if ((top || bot) && rising)
            ends_ignored = ends_ignored + 1;
          if (turn)
            turned[chop] = turned[chop] + 1;
          else
            kept[chop] = kept[chop] + 1;
        end
        if (turn)
          reversals = reversals + 1;
        exp_up = exp_up ^ turn;
        exp_chop = !exp_chop;
        steps = steps + 1;
        if (step_cycle == 31) short_steps = short_steps + 1;
        else long_steps = long_steps + 1;
        if (fix_at_sample) fixed_steps = fixed_steps + 1;
        if (!coarse) fine_steps = fine_steps + 1;
        step_cycle = 0;
        skipped = 1'b0;
        first_step = 1'b0;
      end else begin
        step_cycle = step_cycle + 1;
      end
      was_running = 1'b1;
    end
    vloc_low_seen = vloc_low;
  end

  // stimulus
  integer seed = 20240611;
  integer edges;
  logic   random_rise = 1'b1;

  task automatic cycles(input integer n, input integer skip_odds);
    integer i;
    for (i = 0; i < n; i = i + 1) begin
      @(posedge clk);
      #100;
      vloc_low = (skip_odds > 0) ? (($random(seed) & 32'h7fffffff) % skip_odds == 0) : 1'b0;
      if (random_rise && step_cycle == 2)
        want_rise = $random(seed) & 1;
    end
  endtask

  task automatic run_steps(input integer n, input integer skip_odds);
    integer target;
    target = steps + n;
    while (steps < target)
      cycles(1, skip_odds);
  endtask

  initial begin
    rst_n = 1'b0;
    #20;
    check(!skip_n && !pgood && coarse && !up && !dn, "reset values");
    repeat (3) @(posedge clk);

    // release: pgood at the fifth edge, after four cycles of the pump's preset
    #100 rst_n = 1'b1;
    edges = 0;
    while (!pgood) begin
      @(posedge clk);
      #20 edges = edges + 1;
    end
    check(edges == 5, "pgood not at the fifth edge after release");

    // free climbing
    run_steps(40, 0);

    // end detectors with the comparator reporting a rise
    while (!exp_up) cycles(1, 0);
    wait (step_cycle == 3);
    top = 1'b1;
    random_rise = 1'b0;
    want_rise = 1'b1;
    run_steps(3, 0);
    top = 1'b0;
    bot = 1'b1;
    run_steps(3, 0);
    bot = 1'b0;
    random_rise = 1'b1;
    run_steps(2, 0);

    // skip in the strobe cycle only
    while (step_cycle != 30 || skipped) cycles(1, 0);
    vloc_low = 1'b1;
    @(posedge clk);
    #100 vloc_low = 1'b0;
    run_steps(2, 0);

    // random skipping
    run_steps(12, 20);
    run_steps(2, 0);

    // frozen climber
    wait (step_cycle == 5);
    fix = 1'b1;
    run_steps(4, 0);
    fix = 1'b0;
    run_steps(2, 0);

    // asynchronous reset in the middle of a step
    wait (step_cycle == 7);
    #130 rst_n = 1'b0;
    #20;
    resets = resets + 1;
    check(!pgood && !skip_n && !up && !dn && !strobe && sample && coarse, "asynchronous reset");
    repeat (2) @(posedge clk);
    #100 rst_n = 1'b1;
    run_steps(6, 0);

    // coverage of the scenario
    check(short_steps > 0, "no 32-cycle step");
    check(long_steps > 0, "no 64-cycle step");
    check(late_skips > 0, "no skip in a strobe cycle");
    check(kept[0] > 0 && kept[1] > 0, "no kept direction with chop 0 and 1");
    check(turned[0] > 0 && turned[1] > 0, "no reversal with chop 0 and 1");
    check(top_turns > 0 && bot_turns > 0, "no reversal at an end");
    check(ends_ignored > 0, "no end level against the direction");
    check(fixed_steps > 0, "no frozen step");
    check(fine_steps > 0, "no fine step");
    check(resets > 0, "no reset in operation");

    $display("steps %0d short %0d long %0d late_skips %0d kept %0d/%0d turned %0d/%0d top %0d bot %0d ignored %0d fixed %0d fine %0d",
             steps, short_steps, long_steps, late_skips, kept[0], kept[1], turned[0], turned[1],
             top_turns, bot_turns, ends_ignored, fixed_steps, fine_steps);
    $display("tb_mppt_ctrl: %0d checks, %0d errors", checks, errors);
    $finish;
  end

  initial begin
    #20_000_000;
    $display("ERROR timeout");
    $display("tb_mppt_ctrl: %0d checks, %0d errors", checks, errors + 1);
    $finish;
  end

endmodule
