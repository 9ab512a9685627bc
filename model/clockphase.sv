`timescale 1ps/1fs

// tt defaults: bench delays_schematic_generator at tt on commit d20f549, with the phase generator of
// commit ec592c6 from its schematic and without wiring of its own in the extracted top of commit
// d20f549, whose layout is that of commit 8a56fc6, rounded to 0.1 ps; a bench overrides every one
`define CLOCKPHASE_PARAMETERS \
  parameter real vdd = 1.8, \
  parameter real vdda = 3.3, \
  parameter real clock_inverted_rise_ps = 69.7, \
  parameter real clock_inverted_fall_ps = 59.2, \
  parameter real clock_buffered_rise_ps = 65.2, \
  parameter real clock_buffered_fall_ps = 54.2, \
  parameter real clock_reinverted_rise_ps = 44.7, \
  parameter real clock_reinverted_fall_ps = 37.9, \
  parameter real pd_clear_ps = 392.6, \
  parameter real phase1_enable_open_ps = 102.0, \
  parameter real phase1_enable_close_ps = 81.5, \
  parameter real phase1_latch_set_ps = 145.6, \
  parameter real phase1_latch_least_ps = 162.1, \
  parameter real phase1_latch_reset_ps = 149.5, \
  parameter real phase1_latch_release_ps = 231.6, \
  parameter real phase1_chain_on_ps = 176.5, \
  parameter real phase1_chain_off_ps = 111.2, \
  parameter real phase1_shifter_n_fall_ps = 298.7, \
  parameter real phase1_shifter_n_rise_ps = 673.6, \
  parameter real phase1_shifter_p_fall_ps = 309.2, \
  parameter real phase1_shifter_p_rise_ps = 718.9, \
  parameter real phase1_buffer_n_on_ps = 577.7, \
  parameter real phase1_buffer_n_off_ps = 639.6, \
  parameter real phase1_buffer_p_on_ps = 569.5, \
  parameter real phase1_buffer_p_off_ps = 520.5, \
  parameter real phase1_gate_n_rise_ps = 205.7, \
  parameter real phase1_gate_n_fall_ps = 102.3, \
  parameter real phase1_gate_p_rise_ps = 225.5, \
  parameter real phase1_gate_p_fall_ps = 249.3, \
  parameter real phase1_sense_rise_ps = 338.1, \
  parameter real phase1_sense_fall_ps = 123.7, \
  parameter real phase2_enable_open_ps = 107.2, \
  parameter real phase2_enable_close_ps = 80.5, \
  parameter real phase2_latch_set_ps = 145.8, \
  parameter real phase2_latch_least_ps = 157.2, \
  parameter real phase2_latch_reset_ps = 142.6, \
  parameter real phase2_latch_release_ps = 231.6, \
  parameter real phase2_chain_on_ps = 176.5, \
  parameter real phase2_chain_off_ps = 111.8, \
  parameter real phase2_shifter_n_fall_ps = 298.7, \
  parameter real phase2_shifter_n_rise_ps = 673.3, \
  parameter real phase2_shifter_p_fall_ps = 309.2, \
  parameter real phase2_shifter_p_rise_ps = 718.7, \
  parameter real phase2_buffer_n_on_ps = 577.8, \
  parameter real phase2_buffer_n_off_ps = 640.0, \
  parameter real phase2_buffer_p_on_ps = 569.4, \
  parameter real phase2_buffer_p_off_ps = 519.2, \
  parameter real phase2_gate_n_rise_ps = 206.0, \
  parameter real phase2_gate_n_fall_ps = 101.2, \
  parameter real phase2_gate_p_rise_ps = 225.3, \
  parameter real phase2_gate_p_fall_ps = 249.1, \
  parameter real phase2_sense_rise_ps = 336.6, \
  parameter real phase2_sense_fall_ps = 123.4

// iverilog -P reaches only the root module, so a bench declares the same parameters and hands them down
`define CLOCKPHASE_OVERRIDES \
  .vdd(vdd), .vdda(vdda), .clock_inverted_rise_ps(clock_inverted_rise_ps), \
  .clock_inverted_fall_ps(clock_inverted_fall_ps), .clock_buffered_rise_ps(clock_buffered_rise_ps), \
  .clock_buffered_fall_ps(clock_buffered_fall_ps), .clock_reinverted_rise_ps(clock_reinverted_rise_ps), \
  .clock_reinverted_fall_ps(clock_reinverted_fall_ps), .pd_clear_ps(pd_clear_ps), \
  .phase1_enable_open_ps(phase1_enable_open_ps), .phase1_enable_close_ps(phase1_enable_close_ps), \
  .phase1_latch_set_ps(phase1_latch_set_ps), .phase1_latch_least_ps(phase1_latch_least_ps), \
  .phase1_latch_reset_ps(phase1_latch_reset_ps), .phase1_latch_release_ps(phase1_latch_release_ps), \
  .phase1_chain_on_ps(phase1_chain_on_ps), .phase1_chain_off_ps(phase1_chain_off_ps), \
  .phase1_shifter_n_fall_ps(phase1_shifter_n_fall_ps), \
  .phase1_shifter_n_rise_ps(phase1_shifter_n_rise_ps), \
  .phase1_shifter_p_fall_ps(phase1_shifter_p_fall_ps), \
  .phase1_shifter_p_rise_ps(phase1_shifter_p_rise_ps), .phase1_buffer_n_on_ps(phase1_buffer_n_on_ps), \
  .phase1_buffer_n_off_ps(phase1_buffer_n_off_ps), .phase1_buffer_p_on_ps(phase1_buffer_p_on_ps), \
  .phase1_buffer_p_off_ps(phase1_buffer_p_off_ps), .phase1_gate_n_rise_ps(phase1_gate_n_rise_ps), \
  .phase1_gate_n_fall_ps(phase1_gate_n_fall_ps), .phase1_gate_p_rise_ps(phase1_gate_p_rise_ps), \
  .phase1_gate_p_fall_ps(phase1_gate_p_fall_ps), .phase1_sense_rise_ps(phase1_sense_rise_ps), \
  .phase1_sense_fall_ps(phase1_sense_fall_ps), .phase2_enable_open_ps(phase2_enable_open_ps), \
  .phase2_enable_close_ps(phase2_enable_close_ps), .phase2_latch_set_ps(phase2_latch_set_ps), \
  .phase2_latch_least_ps(phase2_latch_least_ps), .phase2_latch_reset_ps(phase2_latch_reset_ps), \
  .phase2_latch_release_ps(phase2_latch_release_ps), .phase2_chain_on_ps(phase2_chain_on_ps), \
  .phase2_chain_off_ps(phase2_chain_off_ps), .phase2_shifter_n_fall_ps(phase2_shifter_n_fall_ps), \
  .phase2_shifter_n_rise_ps(phase2_shifter_n_rise_ps), \
  .phase2_shifter_p_fall_ps(phase2_shifter_p_fall_ps), \
  .phase2_shifter_p_rise_ps(phase2_shifter_p_rise_ps), .phase2_buffer_n_on_ps(phase2_buffer_n_on_ps), \
  .phase2_buffer_n_off_ps(phase2_buffer_n_off_ps), .phase2_buffer_p_on_ps(phase2_buffer_p_on_ps), \
  .phase2_buffer_p_off_ps(phase2_buffer_p_off_ps), .phase2_gate_n_rise_ps(phase2_gate_n_rise_ps), \
  .phase2_gate_n_fall_ps(phase2_gate_n_fall_ps), .phase2_gate_p_rise_ps(phase2_gate_p_rise_ps), \
  .phase2_gate_p_fall_ps(phase2_gate_p_fall_ps), .phase2_sense_rise_ps(phase2_sense_rise_ps), \
  .phase2_sense_fall_ps(phase2_sense_fall_ps)

`define REQUIRE_DELAY(name) require_delay(`"name`", name);

module clockphase_model #(`CLOCKPHASE_PARAMETERS) (
  input  logic clk,
  input  logic pd,
  output real  g1n,
  output real  g1p,
  output real  g2n,
  output real  g2p
);

  // every logic stage is inertial, because the clock inverters, the set enables, the arbiter, the drive
  // inverters, the level shifters, the front stages of the gate buffers and the down-shifters each
  // swallow a pulse shorter than their own delay. Only the gate nodes are not, because their slew is
  // what turns a late reversal into a runt.

  logic clkb, clk_i, clk_ib, q1, q2, en, clear_late;
  logic enable1, enable2, made1, made2, long1, long2, held1, held2;
  logic request1, request2, d1, d2;
  logic over1_late, over2_late, seen1_late, seen2_late;
  logic drive1, drive2, x1n, x1p, x2n, x2p;
  logic high1n, high1p, high2n, high2p, above1n, above2n;
  wire want1, want2, reset1, reset2, grant1, grant2;

  // half of each gate edge lies ahead of its 50 % crossing
  function automatic real lead(input real edge_10_90, input real buffer_delay);
    lead = 0.625 * edge_10_90 < buffer_delay ? 0.625 * edge_10_90 : buffer_delay;
  endfunction

  // an edge longer than twice its buffer delay is steepened to start at the buffer input, so that
  // the 50 % crossing keeps the buffer delay
  localparam real lead1n_rise = lead(phase1_gate_n_rise_ps, phase1_buffer_n_on_ps);
  localparam real lead1n_fall = lead(phase1_gate_n_fall_ps, phase1_buffer_n_off_ps);
  localparam real lead1p_rise = lead(phase1_gate_p_rise_ps, phase1_buffer_p_off_ps);
  localparam real lead1p_fall = lead(phase1_gate_p_fall_ps, phase1_buffer_p_on_ps);
  localparam real lead2n_rise = lead(phase2_gate_n_rise_ps, phase2_buffer_n_on_ps);
  localparam real lead2n_fall = lead(phase2_gate_n_fall_ps, phase2_buffer_n_off_ps);
  localparam real lead2p_rise = lead(phase2_gate_p_rise_ps, phase2_buffer_p_off_ps);
  localparam real lead2p_fall = lead(phase2_gate_p_fall_ps, phase2_buffer_p_on_ps);

  // clock inverters
  assign #(clock_inverted_rise_ps, clock_inverted_fall_ps) clkb = ~clk;
  assign #(clock_buffered_rise_ps, clock_buffered_fall_ps) clk_i = ~clkb;
  assign #(clock_reinverted_rise_ps, clock_reinverted_fall_ps) clk_ib = ~clk_i;

  // release synchroniser
  always @(posedge clk_i or posedge pd)
    if (pd === 1'b1) {q1, q2} <= 2'b11;
    else if (pd === 1'b0) {q1, q2} <= {1'b0, q1};
    else {q1, q2} <= 2'bxx;

  // the synchroniser is modelled without delay, so the first pulse after a release starts one enable
  // and one latch set delay after the second rising clk_i edge
  assign en = ~(pd | q2);
  assign #(pd_clear_ps, 0) clear_late = ~en;

  // set enables: each needs the clock and the buffered clock at its level, so the two are never open
  // together
  assign #(phase1_enable_open_ps, phase1_enable_close_ps) enable1 = ~(clkb | clk_ib) & en;
  assign #(phase2_enable_open_ps, phase2_enable_close_ps) enable2 = ~(clk | clk_i) & en;

  // set pulses: the other phase's gate seen low while the enable is open
  assign want1 = d2 & enable1;
  assign want2 = d1 & enable2;

  // request latches: a set pulse at least phase1_latch_least_ps long flips one. The request rises
  // phase1_latch_set_ps after its set pulse starts, and one that the latch has not taken falls as the
  // pulse ends.
  assign #(phase1_latch_set_ps, 0) made1 = want1;
  assign #(phase1_latch_least_ps, 0) long1 = want1;
  assign #(phase2_latch_set_ps, 0) made2 = want2;
  assign #(phase2_latch_least_ps, 0) long2 = want2;

  // resets, by the clock once the own gate is seen high, or by pd
  assign #(phase1_latch_reset_ps, 0) over1_late = clkb;
  assign #(phase1_latch_release_ps, 0) seen1_late = ~d1;
  assign reset1 = clear_late | (over1_late & seen1_late);
  assign #(phase2_latch_reset_ps, 0) over2_late = clk_i;
  assign #(phase2_latch_release_ps, 0) seen2_late = ~d2;
  assign reset2 = clear_late | (over2_late & seen2_late);

  always @(long1, request1, reset1)
    if (reset1) held1 = 1'b0;
    else if (long1 && request1) held1 = 1'b1;

  always @(long2, request2, reset2)
    if (reset2) held2 = 1'b0;
    else if (long2 && request2) held2 = 1'b1;

  // arbiter: each node sits at the foot of the other's set stack, so a request that is taken keeps the
  // other off at once. The model decides every set pulse at once, and a tie for phase 1, where the
  // transistors can hang between the two nodes near a tie or a set pulse of the least width while the
  // filter passes neither grant. So the model cannot show metastability, which can only delay a phase.
  always @(made1, made2, held1, held2)
    repeat (2) begin
      if (!(made1 || held1)) request1 = 1'b0;
      else if (!request2) request1 = 1'b1;
      if (!(made2 || held2)) request2 = 1'b0;
      else if (!request1) request2 = 1'b1;
    end

  // grants, each passed only while its own node is taken and the other's is not
  assign grant1 = request1 & ~request2;
  assign grant2 = request2 & ~request1;

  // phase 1 drive path
  assign #(phase1_chain_off_ps, phase1_chain_on_ps) drive1 = ~grant1;
  assign #(phase1_shifter_n_rise_ps, phase1_shifter_n_fall_ps) x1n = drive1;
  assign #(phase1_shifter_p_rise_ps, phase1_shifter_p_fall_ps) x1p = drive1;
  assign #(phase1_buffer_n_on_ps - lead1n_rise, phase1_buffer_n_off_ps - lead1n_fall) high1n = ~x1n;
  assign #(phase1_buffer_p_off_ps - lead1p_rise, phase1_buffer_p_on_ps - lead1p_fall) high1p = x1p;

  gate_ramp #(.vdda(vdda), .rise_ps(2 * lead1n_rise), .fall_ps(2 * lead1n_fall))
    gate1n (.high(high1n), .level(g1n), .above(above1n));
  gate_ramp #(.vdda(vdda), .rise_ps(2 * lead1p_rise), .fall_ps(2 * lead1p_fall))
    gate1p (.high(high1p), .level(g1p));

  assign #(phase1_sense_rise_ps, phase1_sense_fall_ps) d1 = ~above1n;

  // phase 2 drive path
  assign #(phase2_chain_off_ps, phase2_chain_on_ps) drive2 = ~grant2;
  assign #(phase2_shifter_n_rise_ps, phase2_shifter_n_fall_ps) x2n = drive2;
  assign #(phase2_shifter_p_rise_ps, phase2_shifter_p_fall_ps) x2p = drive2;
  assign #(phase2_buffer_n_on_ps - lead2n_rise, phase2_buffer_n_off_ps - lead2n_fall) high2n = ~x2n;
  assign #(phase2_buffer_p_off_ps - lead2p_rise, phase2_buffer_p_on_ps - lead2p_fall) high2p = x2p;

  gate_ramp #(.vdda(vdda), .rise_ps(2 * lead2n_rise), .fall_ps(2 * lead2n_fall))
    gate2n (.high(high2n), .level(g2n), .above(above2n));
  gate_ramp #(.vdda(vdda), .rise_ps(2 * lead2p_rise), .fall_ps(2 * lead2p_fall))
    gate2p (.high(high2p), .level(g2p));

  assign #(phase2_sense_rise_ps, phase2_sense_fall_ps) d2 = ~above2n;

  // parameter checks
  task automatic require_delay(input string name, input real value);
    if (!(value >= 0.0))
      $fatal(1, "clockphase_model: %s = %g ps, a delay must not be negative", name, value);
  endtask

  // a negative delay control wraps round to a huge one, so it is refused here
  initial begin
    if (!(vdd > 0.0) || !(vdda > 0.0))
      $fatal(1, "clockphase_model: vdd = %g V and vdda = %g V must be positive", vdd, vdda);
    `REQUIRE_DELAY(clock_inverted_rise_ps) `REQUIRE_DELAY(clock_inverted_fall_ps)
    `REQUIRE_DELAY(clock_buffered_rise_ps) `REQUIRE_DELAY(clock_buffered_fall_ps)
    `REQUIRE_DELAY(clock_reinverted_rise_ps) `REQUIRE_DELAY(clock_reinverted_fall_ps)
    `REQUIRE_DELAY(pd_clear_ps) `REQUIRE_DELAY(phase1_enable_open_ps)
    `REQUIRE_DELAY(phase1_enable_close_ps) `REQUIRE_DELAY(phase1_latch_set_ps)
    `REQUIRE_DELAY(phase1_latch_least_ps) `REQUIRE_DELAY(phase1_latch_reset_ps)
    `REQUIRE_DELAY(phase1_latch_release_ps) `REQUIRE_DELAY(phase1_chain_on_ps)
    `REQUIRE_DELAY(phase1_chain_off_ps) `REQUIRE_DELAY(phase1_shifter_n_fall_ps)
    `REQUIRE_DELAY(phase1_shifter_n_rise_ps) `REQUIRE_DELAY(phase1_shifter_p_fall_ps)
    `REQUIRE_DELAY(phase1_shifter_p_rise_ps) `REQUIRE_DELAY(phase1_buffer_n_on_ps)
    `REQUIRE_DELAY(phase1_buffer_n_off_ps) `REQUIRE_DELAY(phase1_buffer_p_on_ps)
    `REQUIRE_DELAY(phase1_buffer_p_off_ps) `REQUIRE_DELAY(phase1_gate_n_rise_ps)
    `REQUIRE_DELAY(phase1_gate_n_fall_ps) `REQUIRE_DELAY(phase1_gate_p_rise_ps)
    `REQUIRE_DELAY(phase1_gate_p_fall_ps) `REQUIRE_DELAY(phase1_sense_rise_ps)
    `REQUIRE_DELAY(phase1_sense_fall_ps) `REQUIRE_DELAY(phase2_enable_open_ps)
    `REQUIRE_DELAY(phase2_enable_close_ps) `REQUIRE_DELAY(phase2_latch_set_ps)
    `REQUIRE_DELAY(phase2_latch_least_ps) `REQUIRE_DELAY(phase2_latch_reset_ps)
    `REQUIRE_DELAY(phase2_latch_release_ps) `REQUIRE_DELAY(phase2_chain_on_ps)
    `REQUIRE_DELAY(phase2_chain_off_ps) `REQUIRE_DELAY(phase2_shifter_n_fall_ps)
    `REQUIRE_DELAY(phase2_shifter_n_rise_ps) `REQUIRE_DELAY(phase2_shifter_p_fall_ps)
    `REQUIRE_DELAY(phase2_shifter_p_rise_ps) `REQUIRE_DELAY(phase2_buffer_n_on_ps)
    `REQUIRE_DELAY(phase2_buffer_n_off_ps) `REQUIRE_DELAY(phase2_buffer_p_on_ps)
    `REQUIRE_DELAY(phase2_buffer_p_off_ps) `REQUIRE_DELAY(phase2_gate_n_rise_ps)
    `REQUIRE_DELAY(phase2_gate_n_fall_ps) `REQUIRE_DELAY(phase2_gate_p_rise_ps)
    `REQUIRE_DELAY(phase2_gate_p_fall_ps) `REQUIRE_DELAY(phase2_sense_rise_ps)
    `REQUIRE_DELAY(phase2_sense_fall_ps)
  end

endmodule

// a switch gate: linear edges between the rails, turning from where it is when its input reverses
module gate_ramp #(
  parameter real vdda = 3.3,
  parameter real rise_ps = 300.0,
  parameter real fall_ps = 300.0
) (
  input  logic   high,
  output real    level,
  output logic   above,
  output integer segment,
  output real    since,
  output real    from,
  output real    slope
);

  // the level port moves in 16 steps a full edge for other consumers; since, from and slope give
  // the edge exactly
  localparam integer steps_per_edge = 16;
  integer ramp = 0;
  real unknown = $bitstoreal(64'h7ff8_0000_0000_0000);

  function real at(input real time_ps);
    at = from + slope * (time_ps - since);
  endfunction

  function real wait_for(input real time_ps);
    wait_for = time_ps > $realtime ? time_ps - $realtime : 0.0;
  endfunction

  task start_segment(input real time_ps, input real value, input real rate);
    since = time_ps;
    from = value;
    slope = rate;
    level = value;
    segment = segment + 1;
  endtask

  task automatic finish_ramp(input integer id, input real start, input real duration, input real target,
                             input integer steps);
    integer k;
    for (k = 1; k <= steps; k = k + 1) begin
      #(wait_for(start + duration * k / steps));
      if (ramp != id) return;
      if (k < steps) level = at($realtime);
    end
    start_segment($realtime, target, 0.0);
  endtask

  task automatic cross_at(input integer id, input real time_ps, input logic value);
    #(wait_for(time_ps));
    if (ramp == id) above = value;
  endtask

  initial begin
    segment = 0;
    since = 0.0;
    from = unknown;
    slope = 0.0;
    level = unknown;
    above = 1'bx;
  end

  // an automatic task, so that every input edge keeps its own ramp for the threads it forks
  task automatic move(input logic value);
    real now, start, target, edge_ps, rate, half, duration;
    integer id;
    now = $realtime;
    start = at(now);
    half = 0.5 * vdda;
    ramp = ramp + 1;
    id = ramp;

    if (value !== 1'b0 && value !== 1'b1) begin
      start_segment(now, unknown, 0.0);
      above = 1'bx;
    end else begin
      target = value ? vdda : 0.0;
      edge_ps = value ? rise_ps : fall_ps;

      // leaving an unknown level, the gate settles on its rail at once
      if (start != start || edge_ps <= 0.0 || start == target) begin
        start_segment(now, target, 0.0);
        above = value;
      end else begin
        rate = vdda / edge_ps;
        duration = (value ? target - start : start - target) / rate;
        start_segment(now, start, value ? rate : -rate);
        fork
          finish_ramp(id, now, duration, target, $ceil(steps_per_edge * duration / edge_ps));
        join_none
        if (value && start <= half)
          fork cross_at(id, now + (half - start) / rate, 1'b1); join_none
        else if (!value && start > half)
          fork cross_at(id, now + (start - half) / rate, 1'b0); join_none
      end
    end
  endtask

  always @(high) move(high);

endmodule
