`timescale 1ps/1fs

module reset_test #(`CLOCKPHASE_PARAMETERS);

  localparam real period = 25000.0;
  localparam real first_rise_ps = 10000.0;
  localparam integer last_period = 36;

  // pd to every gate on its off rail, with a margin of two
  function automatic real larger(input real a, input real b);
    larger = a > b ? a : b;
  endfunction

  localparam real turn_off_ps = 2.0 * (pd_clear_ps
    + larger(phase1_chain_off_ps, phase2_chain_off_ps)
    + larger(larger(phase1_shifter_n_rise_ps, phase1_shifter_p_rise_ps),
             larger(phase2_shifter_n_rise_ps, phase2_shifter_p_rise_ps))
    + larger(larger(phase1_buffer_n_off_ps, phase1_buffer_p_off_ps),
             larger(phase2_buffer_n_off_ps, phase2_buffer_p_off_ps))
    + 1.25 * larger(larger(phase1_gate_n_fall_ps, phase1_gate_p_rise_ps),
                    larger(phase2_gate_n_fall_ps, phase2_gate_p_rise_ps)));

  logic clk = 1'bx;
  logic pd = 1'b1;
  real g1n, g1p, g2n, g2p;

  real rise_time[$];
  real pd_rise[$];
  real pd_fall[$];
  real short_rise[$];

  real fail_time = -1.0;
  string fail_reason = "";
  string status;

  `PROBED_CLOCKPHASE

  task fail(input real time_ps, input string reason);
    if (fail_time < 0.0 || time_ps < fail_time) begin
      fail_time = time_ps;
      fail_reason = reason;
    end
  endtask

  function real rise_at(input integer k);
    rise_at = first_rise_ps + k * period;
  endfunction

  // overlap, seen directly on the 50 % crossings
  wire on1 = dut.gate1n.above === 1'b1 || dut.gate1p.above === 1'b0;
  wire on2 = dut.gate2n.above === 1'b1 || dut.gate2p.above === 1'b0;

  always @(on1, on2)
    if (on1 && on2) fail($realtime, $sformatf("both phases on at %0.3f ns", $realtime / 1000.0));

  // unknown logic once the power-up clear is over
  wire [7:0] state = {dut.clk_i, dut.en, dut.request1, dut.request2, dut.d1, dut.d2, dut.drive1, dut.drive2};

  always @(state)
    if ($realtime > turn_off_ps && $isunknown(state))
      fail($realtime, $sformatf("unknown model state %b at %0.3f ns", state, $realtime / 1000.0));

  initial
    #(turn_off_ps) if ($isunknown(state))
      fail($realtime, $sformatf("unknown model state %b at %0.3f ns", state, $realtime / 1000.0));

  // stimulus: clk unknown during power-up, three pd releases, then short clock pulses
  initial begin
    integer k;
    real high_ps;

    if (turn_off_ps > rise_at(2))
      $fatal(1, "reset_test: the gates need %0.3f ns to turn off, longer than the power-up window",
             turn_off_ps / 1000.0);

    #2000.0 clk = 1'b0;
    for (k = 0; k < last_period; k = k + 1) begin
      high_ps = 0.5 * period;
      if (k >= 24 && k <= 32 && k % 2 == 0) begin
        case (k)
          24: high_ps = 500.0;
          26: high_ps = 1000.0;
          28: high_ps = 2000.0;
          30: high_ps = 3000.0;
          default: high_ps = 4500.0;
        endcase
        short_rise.push_back(rise_at(k));
      end
      #(rise_at(k) - $realtime) clk = 1'b1;
      rise_time.push_back($realtime);
      #(rise_at(k) + high_ps - $realtime) clk = 1'b0;
    end
    #(rise_at(last_period) - $realtime);

    analyse;
    if (fail_time < 0.0) status = "status=PASS";
    else status = {"status=FAIL reason=", fail_reason};
    $display("reset releases=%0d short_pulses=%0d %s", pd_fall.size(), short_rise.size(), status);
    if (fail_time >= 0.0) $fatal(1, "reset_test: %s", fail_reason);
    $finish;
  end

  initial begin
    pd_rise.push_back(0.0);
    #(rise_at(2) + 0.75 * period) pd = 1'b0;
    pd_fall.push_back($realtime);

    // pd while phase 1 is on, released in the clock high time
    #(rise_at(8) + 0.3 * period - $realtime) pd = 1'b1;
    pd_rise.push_back($realtime);
    #(rise_at(10) + 0.1 * period - $realtime) pd = 1'b0;
    pd_fall.push_back($realtime);

    // a 2 ns pd pulse while phase 2 is on
    #(rise_at(16) + 0.9 * period - $realtime) pd = 1'b1;
    pd_rise.push_back($realtime);
    #2000.0 pd = 1'b0;
    pd_fall.push_back($realtime);
  end

  // checks on the recorded gates
  task check_gate(input string name, input real off_level, input real start, input real finish,
                  input real runt_time, input real runt_level, input real known_from, input real level,
                  input int knees_inside);
    if (runt_time >= 0.0)
      fail(runt_time, $sformatf("runt on %s at %0.3f ns, turned at %0.4f V", name, runt_time / 1000.0,
                                runt_level));
    if (known_from < 0.0 || known_from > turn_off_ps)
      fail(turn_off_ps, $sformatf("%s is still unknown %0.3f ns after power-up", name, turn_off_ps / 1000.0));
    if (start < finish && (level != off_level || knees_inside > 0))
      fail(start, $sformatf("%s is not held off while pd is high from %0.3f ns", name, start / 1000.0));
  endtask

  function int knees_between(input real start, input real finish, input int gate);
    int k;
    knees_between = 0;
    case (gate)
      0: for (k = 0; k < probe1n.knee_time.size(); k++)
           if (probe1n.knee_time[k] > start && probe1n.knee_time[k] < finish) knees_between++;
      1: for (k = 0; k < probe1p.knee_time.size(); k++)
           if (probe1p.knee_time[k] > start && probe1p.knee_time[k] < finish) knees_between++;
      2: for (k = 0; k < probe2n.knee_time.size(); k++)
           if (probe2n.knee_time[k] > start && probe2n.knee_time[k] < finish) knees_between++;
      default: for (k = 0; k < probe2p.knee_time.size(); k++)
           if (probe2p.knee_time[k] > start && probe2p.knee_time[k] < finish) knees_between++;
    endcase
  endfunction

  // first turn-on crossing of any gate at or after a time; phase is 1 or 2, 0 if none
  task first_turn_on(input real after, output real time_ps, output int phase);
    int k;
    time_ps = -1.0;
    phase = 0;
    for (k = 0; k < probe1n.cross_time.size(); k++)
      if (probe1n.cross_rising[k] && probe1n.cross_time[k] >= after) begin
        if (phase == 0 || probe1n.cross_time[k] < time_ps) begin time_ps = probe1n.cross_time[k]; phase = 1; end
        break;
      end
    for (k = 0; k < probe1p.cross_time.size(); k++)
      if (!probe1p.cross_rising[k] && probe1p.cross_time[k] >= after) begin
        if (phase == 0 || probe1p.cross_time[k] < time_ps) begin time_ps = probe1p.cross_time[k]; phase = 1; end
        break;
      end
    for (k = 0; k < probe2n.cross_time.size(); k++)
      if (probe2n.cross_rising[k] && probe2n.cross_time[k] >= after) begin
        if (phase == 0 || probe2n.cross_time[k] < time_ps) begin time_ps = probe2n.cross_time[k]; phase = 2; end
        break;
      end
    for (k = 0; k < probe2p.cross_time.size(); k++)
      if (!probe2p.cross_rising[k] && probe2p.cross_time[k] >= after) begin
        if (phase == 0 || probe2p.cross_time[k] < time_ps) begin time_ps = probe2p.cross_time[k]; phase = 2; end
        break;
      end
  endtask

  task analyse;
    int r, k, phase, edges;
    real start, finish, turn_on, second, third;

    for (r = 0; r < pd_rise.size(); r++) begin
      start = r == 0 ? turn_off_ps : pd_rise[r] + turn_off_ps;
      finish = pd_fall[r];
      check_gate("g1n", 0.0, start, finish, probe1n.runt_time, probe1n.runt_level, probe1n.known_from(),
                 probe1n.level_at(start), knees_between(start, finish, 0));
      check_gate("g1p", vdda, start, finish, probe1p.runt_time, probe1p.runt_level, probe1p.known_from(),
                 probe1p.level_at(start), knees_between(start, finish, 1));
      check_gate("g2n", 0.0, start, finish, probe2n.runt_time, probe2n.runt_level, probe2n.known_from(),
                 probe2n.level_at(start), knees_between(start, finish, 2));
      check_gate("g2p", vdda, start, finish, probe2p.runt_time, probe2p.runt_level, probe2p.known_from(),
                 probe2p.level_at(start), knees_between(start, finish, 3));

      // the first gate to turn on belongs to phase 1, after the second rising clk edge and before the third
      edges = 0;
      second = -1.0;
      third = -1.0;
      for (k = 0; k < rise_time.size(); k++)
        if (rise_time[k] > pd_fall[r]) begin
          edges++;
          if (edges == 2) second = rise_time[k];
          if (edges == 3) third = rise_time[k];
        end
      first_turn_on(pd_fall[r], turn_on, phase);
      if (third < 0.0)
        fail(pd_fall[r], "fewer than three rising clk edges after a release");
      else if (phase == 0)
        fail(pd_fall[r], $sformatf("no phase after the release at %0.3f ns", pd_fall[r] / 1000.0));
      else if (phase != 1)
        fail(turn_on, $sformatf("phase 2 turns on first after the release at %0.3f ns", pd_fall[r] / 1000.0));
      else if (turn_on < second || turn_on >= third)
        fail(turn_on, $sformatf("phase 1 turns on at %0.3f ns, not between the second and third rising clk edges after the release at %0.3f ns",
                                turn_on / 1000.0, pd_fall[r] / 1000.0));
    end
  endtask

endmodule
