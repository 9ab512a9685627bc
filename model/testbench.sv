`timescale 1ps/1fs

// breakpoints, 50 % crossings, runts and unknown levels of one gate
module gate_probe #(parameter real vdda = 3.3) (
  input integer segment,
  input real    since,
  input real    from,
  input real    slope,
  input logic   above
);

  real knee_time[$];
  real knee_level[$];
  real knee_slope[$];
  real cross_time[$];
  int  cross_rising[$];

  real runt_time = -1.0;
  real runt_level = 0.0;
  real unknown_time = -1.0;
  int  direction = 0;
  logic last_above = 1'bx;

  always @(segment) begin
    #0;
    knee_time.push_back(since);
    knee_level.push_back(from);
    knee_slope.push_back(slope);

    if (from != from) begin
      unknown_time = since;
      direction = 0;
    end else if (slope != 0.0) begin
      if (direction != 0 && (slope > 0.0) != (direction > 0) && runt_time < 0.0) begin
        if ((direction > 0 && from < 0.9 * vdda) || (direction < 0 && from > 0.1 * vdda)) begin
          runt_time = since;
          runt_level = from;
        end
      end
      direction = slope > 0.0 ? 1 : -1;
    end
  end

  always @(above) begin
    if ((above === 1'b1 && last_above === 1'b0) || (above === 1'b0 && last_above === 1'b1)) begin
      cross_time.push_back($realtime);
      cross_rising.push_back(above);
    end
    last_above = above;
  end

  function real level_at(input real time_ps);
    int k;
    level_at = 0.0;
    for (k = knee_time.size() - 1; k >= 0; k = k - 1)
      if (knee_time[k] <= time_ps) begin
        level_at = knee_level[k] + knee_slope[k] * (time_ps - knee_time[k]);
        break;
      end
  endfunction

  // the first time from which the level stays known
  function real known_from();
    int k;
    known_from = -1.0;
    for (k = knee_time.size() - 1; k >= 0; k = k - 1)
      if (knee_level[k] != knee_level[k]) break;
      else known_from = knee_time[k];
  endfunction

endmodule


// the model and a probe on each of its gates, as every bench instances them
`define PROBED_CLOCKPHASE \
  clockphase_model #(`CLOCKPHASE_OVERRIDES) dut ( \
    .clk(clk), .pd(pd), .g1n(g1n), .g1p(g1p), .g2n(g2n), .g2p(g2p) \
  ); \
  gate_probe #(.vdda(vdda)) probe1n ( \
    .segment(dut.gate1n.segment), .since(dut.gate1n.since), .from(dut.gate1n.from), \
    .slope(dut.gate1n.slope), .above(dut.gate1n.above) \
  ); \
  gate_probe #(.vdda(vdda)) probe1p ( \
    .segment(dut.gate1p.segment), .since(dut.gate1p.since), .from(dut.gate1p.from), \
    .slope(dut.gate1p.slope), .above(dut.gate1p.above) \
  ); \
  gate_probe #(.vdda(vdda)) probe2n ( \
    .segment(dut.gate2n.segment), .since(dut.gate2n.since), .from(dut.gate2n.from), \
    .slope(dut.gate2n.slope), .above(dut.gate2n.above) \
  ); \
  gate_probe #(.vdda(vdda)) probe2p ( \
    .segment(dut.gate2p.segment), .since(dut.gate2p.since), .from(dut.gate2p.from), \
    .slope(dut.gate2p.slope), .above(dut.gate2p.above) \
  );

module testbench #(`CLOCKPHASE_PARAMETERS);

  localparam real power_up_ps = 20000.0;
  localparam real clock_edge_ps = 100.0;

  logic clk = 1'b0;
  logic pd = 1'b1;
  real g1n, g1p, g2n, g2p;

  real frequency = 40.0e6;
  real duty = 0.5;
  integer cycles = 20;
  string dump = "";

  real period, release_ps, stop_ps;
  string status;
  real edge_time[$];
  int  edge_level[$];

  real fail_time = -1.0;
  string fail_reason = "";
  integer handovers = 0;
  real high_min, high_max, low_min, low_max, high_order, low_order;

  `PROBED_CLOCKPHASE

  function real rise_at(input integer k);
    rise_at = power_up_ps + k * period;
  endfunction

  function real fall_at(input integer k);
    fall_at = rise_at(k) + duty * period;
  endfunction

  // keep the earliest failure
  task fail(input real time_ps, input string reason);
    if (fail_time < 0.0 || time_ps < fail_time) begin
      fail_time = time_ps;
      fail_reason = reason;
    end
  endtask

  // crossings of one gate, by direction, inside [start, finish); windows come in time order
  int scan[4] = '{0, 0, 0, 0};

  task count_crossings(input integer gate, input real start, input real finish,
                       output integer rising, output integer falling, output real first_rising,
                       output real first_falling);
    int k;
    real t;
    rising = 0;
    falling = 0;
    first_rising = 0.0;
    first_falling = 0.0;
    while (scan[gate] < crossing_count(gate) && crossing_time(gate, scan[gate]) < start)
      scan[gate] = scan[gate] + 1;
    for (k = scan[gate]; k < crossing_count(gate); k = k + 1) begin
      t = crossing_time(gate, k);
      if (t >= finish) break;
      if (crossing_rising(gate, k)) begin
        if (rising == 0) first_rising = t;
        rising = rising + 1;
      end else begin
        if (falling == 0) first_falling = t;
        falling = falling + 1;
      end
    end
  endtask

  function int crossing_count(input integer gate);
    case (gate)
      0: crossing_count = probe1n.cross_time.size();
      1: crossing_count = probe1p.cross_time.size();
      2: crossing_count = probe2n.cross_time.size();
      default: crossing_count = probe2p.cross_time.size();
    endcase
  endfunction

  function real crossing_time(input integer gate, input int k);
    case (gate)
      0: crossing_time = probe1n.cross_time[k];
      1: crossing_time = probe1p.cross_time[k];
      2: crossing_time = probe2n.cross_time[k];
      default: crossing_time = probe2p.cross_time[k];
    endcase
  endfunction

  function int crossing_rising(input integer gate, input int k);
    case (gate)
      0: crossing_rising = probe1n.cross_rising[k];
      1: crossing_rising = probe1p.cross_rising[k];
      2: crossing_rising = probe2n.cross_rising[k];
      default: crossing_rising = probe2p.cross_rising[k];
    endcase
  endfunction

  function string gate_name(input integer gate);
    case (gate)
      0: gate_name = "g1n";
      1: gate_name = "g1p";
      2: gate_name = "g2n";
      default: gate_name = "g2p";
    endcase
  endfunction

  // one half period: every gate must cross as expected (+1 rising, -1 falling, 0 none)
  real half_time[4];
  bit  whole;

  task check_half(input string half, input real start, input real finish, input int e1n, input int e1p,
                  input int e2n, input int e2p);
    integer gate, rising, falling, expected;
    real first_rising, first_falling;
    whole = 1;
    for (gate = 0; gate < 4; gate = gate + 1) begin
      expected = gate == 0 ? e1n : gate == 1 ? e1p : gate == 2 ? e2n : e2p;
      count_crossings(gate, start, finish, rising, falling, first_rising, first_falling);
      half_time[gate] = expected > 0 ? first_rising : first_falling;
      if (rising != (expected > 0 ? 1 : 0)) begin
        fail(start, $sformatf("gate %s: %0d rising crossings in the clock %s time at %0.3f ns",
                              gate_name(gate), rising, half, start / 1000.0));
        whole = 0;
      end
      if (falling != (expected < 0 ? 1 : 0)) begin
        fail(start, $sformatf("gate %s: %0d falling crossings in the clock %s time at %0.3f ns",
                              gate_name(gate), falling, half, start / 1000.0));
        whole = 0;
      end
    end
  endtask

  task note_handover(input bit high, input real anchor, input real nonoverlap, input real order);
    if (high) begin
      if (high_min != high_min || nonoverlap < high_min) high_min = nonoverlap;
      if (high_max != high_max || nonoverlap > high_max) high_max = nonoverlap;
      if (high_order != high_order || order < high_order) high_order = order;
    end else begin
      if (low_min != low_min || nonoverlap < low_min) low_min = nonoverlap;
      if (low_max != low_max || nonoverlap > low_max) low_max = nonoverlap;
      if (low_order != low_order || order < low_order) low_order = order;
    end
    handovers = handovers + 1;
    if (nonoverlap < 0.0)
      fail(anchor, $sformatf("overlap of %0.3f ps in the handover at the clk %s at %0.3f ns",
                             -nonoverlap, high ? "rise" : "fall", anchor / 1000.0));
  endtask

  task check_probe(input string gate, input real runt_time, input real runt_level, input real unknown_time,
                   input real known_from);
    if (runt_time >= 0.0)
      fail(runt_time, $sformatf("runt on %s at %0.3f ns, turned at %0.4f V", gate, runt_time / 1000.0,
                                runt_level));
    if (unknown_time >= release_ps)
      fail(unknown_time, $sformatf("%s is unknown at %0.3f ns", gate, unknown_time / 1000.0));
    else if (known_from < 0.0 || known_from > release_ps)
      fail(release_ps, $sformatf("%s is unknown at pd's release at %0.3f ns", gate, release_ps / 1000.0));
  endtask

  task analyse;
    integer k;

    check_probe("g1n", probe1n.runt_time, probe1n.runt_level, probe1n.unknown_time, probe1n.known_from());
    check_probe("g1p", probe1p.runt_time, probe1p.runt_level, probe1p.unknown_time, probe1p.known_from());
    check_probe("g2n", probe2n.runt_time, probe2n.runt_level, probe2n.unknown_time, probe2n.known_from());
    check_probe("g2p", probe2p.runt_time, probe2p.runt_level, probe2p.unknown_time, probe2p.known_from());

    // the gates stay off until the second rising clk edge after the release, then phase 1 starts alone
    check_half("power-down", 0.0, rise_at(2), 0, 0, 0, 0);
    check_half("high", rise_at(2), fall_at(2), 1, -1, 0, 0);

    for (k = 2; k < cycles + 2; k = k + 1) begin
      if (k > 2) begin
        check_half("high", rise_at(k), fall_at(k), 1, -1, -1, 1);
        if (whole)
          note_handover(1, rise_at(k), lesser(half_time[0], half_time[1]) - greater(half_time[2], half_time[3]),
                        half_time[2] - half_time[3]);
      end
      check_half("low", fall_at(k), rise_at(k + 1), -1, 1, 1, -1);
      if (whole)
        note_handover(0, fall_at(k), lesser(half_time[2], half_time[3]) - greater(half_time[0], half_time[1]),
                      half_time[0] - half_time[1]);
    end
    if (handovers == 0) fail(stop_ps, "no whole handover");
  endtask

  function real lesser(input real a, input real b);
    lesser = a < b ? a : b;
  endfunction

  function real greater(input real a, input real b);
    greater = a > b ? a : b;
  endfunction

  // piecewise-linear table of clk, supplies and gates, one row at every breakpoint
  real point_time[$];
  real point_level[$];
  int  point_first[7];
  int  point_last[7];
  int  cursor[7];

  task add_gate_points(input int column);
    int k, knees;
    point_first[column] = point_time.size();
    knees = column == 3 ? probe1n.knee_time.size() : column == 4 ? probe1p.knee_time.size() :
            column == 5 ? probe2n.knee_time.size() : probe2p.knee_time.size();
    for (k = 0; k < knees; k = k + 1) begin
      case (column)
        3: begin point_time.push_back(probe1n.knee_time[k]); point_level.push_back(probe1n.knee_level[k]); end
        4: begin point_time.push_back(probe1p.knee_time[k]); point_level.push_back(probe1p.knee_level[k]); end
        5: begin point_time.push_back(probe2n.knee_time[k]); point_level.push_back(probe2n.knee_level[k]); end
        default: begin point_time.push_back(probe2p.knee_time[k]); point_level.push_back(probe2p.knee_level[k]); end
      endcase
    end
    case (column)
      3: point_level.push_back(probe1n.level_at(stop_ps));
      4: point_level.push_back(probe1p.level_at(stop_ps));
      5: point_level.push_back(probe2n.level_at(stop_ps));
      default: point_level.push_back(probe2p.level_at(stop_ps));
    endcase
    point_time.push_back(stop_ps);
    point_last[column] = point_time.size() - 1;
  endtask

  function real value_at(input int column, input real time_ps);
    int k;
    real span;
    while (cursor[column] < point_last[column] && point_time[cursor[column] + 1] <= time_ps)
      cursor[column] = cursor[column] + 1;
    k = cursor[column];
    if (k == point_last[column] || point_time[k] > time_ps) value_at = point_level[k];
    else begin
      span = point_time[k + 1] - point_time[k];
      value_at = span > 0.0 ? point_level[k] + (point_level[k + 1] - point_level[k]) *
                              (time_ps - point_time[k]) / span : point_level[k + 1];
    end
  endfunction

  task write_dump(input real start);
    int column, k, fd, next_column;
    int merge[7];
    real now, next, last;
    real level;

    // clk with finite edges centred on the logic edge
    point_first[0] = point_time.size();
    point_time.push_back(0.0);
    point_level.push_back(0.0);
    level = 0.0;
    for (k = 0; k < edge_time.size(); k = k + 1) begin
      point_time.push_back(edge_time[k] - 0.5 * clock_edge_ps);
      point_level.push_back(level);
      level = edge_level[k] ? vdd : 0.0;
      point_time.push_back(edge_time[k] + 0.5 * clock_edge_ps);
      point_level.push_back(level);
    end
    point_time.push_back(stop_ps);
    point_level.push_back(level);
    point_last[0] = point_time.size() - 1;

    for (column = 1; column <= 2; column = column + 1) begin
      point_first[column] = point_time.size();
      point_time.push_back(0.0);
      point_level.push_back(column == 1 ? vdd : vdda);
      point_time.push_back(stop_ps);
      point_level.push_back(column == 1 ? vdd : vdda);
      point_last[column] = point_time.size() - 1;
    end
    for (column = 3; column <= 6; column = column + 1) add_gate_points(column);

    fd = $fopen(dump, "w");
    if (fd == 0) $fatal(1, "testbench: cannot write %s", dump);
    $fdisplay(fd, "time clk vdd vdda g1n g1p g2n g2p");

    // merge the breakpoints of every column in time order
    for (column = 0; column < 7; column = column + 1) begin
      cursor[column] = point_first[column];
      merge[column] = point_first[column];
    end
    now = start;
    last = -1.0;
    while (1) begin
      if (now > last + 0.001) begin
        $fwrite(fd, "%.13e", now * 1.0e-12);
        for (column = 0; column < 7; column = column + 1) $fwrite(fd, " %.9e", value_at(column, now));
        $fwrite(fd, "\n");
        last = now;
      end
      next_column = -1;
      for (column = 0; column < 7; column = column + 1) begin
        while (merge[column] <= point_last[column] && point_time[merge[column]] <= now)
          merge[column] = merge[column] + 1;
        if (merge[column] <= point_last[column] &&
            (next_column < 0 || point_time[merge[column]] < next)) begin
          next_column = column;
          next = point_time[merge[column]];
        end
      end
      if (next_column < 0) break;
      now = next;
    end
    $fclose(fd);
  endtask

  // stimulus
  initial begin
    if ($value$plusargs("frequency=%f", frequency)) ;
    if ($value$plusargs("duty=%f", duty)) ;
    if ($value$plusargs("cycles=%d", cycles)) ;
    if ($value$plusargs("dump=%s", dump)) ;
    if (!(frequency > 0.0) || !(duty > 0.0 && duty < 1.0) || cycles < 2)
      $fatal(1, "testbench: frequency %g Hz, duty %g and cycles %0d are out of range", frequency, duty,
             cycles);

    high_min = $bitstoreal(64'h7ff8_0000_0000_0000);
    high_max = high_min;
    low_min = high_min;
    low_max = high_min;
    high_order = high_min;
    low_order = high_min;

    period = 1.0e12 / frequency;
    release_ps = fall_at(0) + 0.5 * (1.0 - duty) * period;
    stop_ps = rise_at(cycles + 2) + 0.25 * duty * period;

    fork
      begin
        #(release_ps) pd = 1'b0;
      end
      begin : clock
        integer k;
        for (k = 0; k <= cycles + 2; k = k + 1) begin
          #(rise_at(k) - $realtime) clk = 1'b1;
          edge_time.push_back($realtime);
          edge_level.push_back(1);
          if (k < cycles + 2) begin
            #(fall_at(k) - $realtime) clk = 1'b0;
            edge_time.push_back($realtime);
            edge_level.push_back(0);
          end
        end
      end
    join
    #(stop_ps - $realtime);

    analyse;
    if (dump != "") write_dump(dump_start());

    if (fail_time < 0.0) status = "status=PASS";
    else status = {"status=FAIL reason=", fail_reason};
    $display("summary frequency_hz=%g duty=%g cycles=%0d handovers=%0d high_min_ps=%0.3f high_max_ps=%0.3f low_min_ps=%0.3f low_max_ps=%0.3f high_order_ps=%0.3f low_order_ps=%0.3f %s",
             frequency, duty, cycles, handovers, high_min, high_max, low_min, low_max, high_order,
             low_order, status);
    if (fail_time >= 0.0) $fatal(1, "testbench: %s", fail_reason);
    $finish;
  end

  // the table starts once every gate is known
  function real dump_start();
    real start;
    start = 0.0;
    if (probe1n.known_from() > start) start = probe1n.known_from();
    if (probe1p.known_from() > start) start = probe1p.known_from();
    if (probe2n.known_from() > start) start = probe2n.known_from();
    if (probe2p.known_from() > start) start = probe2p.known_from();
    dump_start = start;
  endfunction

endmodule
