`timescale 1ps/1fs

// single clk pulses, each from a settled level, with every gate's breakpoints written out
module pulse_test #(`CLOCKPHASE_PARAMETERS);

  localparam real power_up_ps = 20000.0;
  localparam real period = 25000.0;
  localparam integer periods = 4;

  logic clk = 1'b0;
  logic pd = 1'b1;
  real g1n, g1p, g2n, g2p;

  string level = "high";
  real first_ps = 100.0;
  real last_ps = 25000.0;
  real step_ps = 10.0;
  real settle_ps = 20000.0;
  string dump = "";

  real pulse_start[$];
  real pulse_end[$];
  real stop_ps;

  `PROBED_CLOCKPHASE

  task write_knees(input integer fd);
    int k;
    for (k = 0; k < probe1n.knee_time.size(); k = k + 1)
      $fdisplay(fd, "knee g1n %.6f %.9e", probe1n.knee_time[k], probe1n.knee_level[k]);
    for (k = 0; k < probe1p.knee_time.size(); k = k + 1)
      $fdisplay(fd, "knee g1p %.6f %.9e", probe1p.knee_time[k], probe1p.knee_level[k]);
    for (k = 0; k < probe2n.knee_time.size(); k = k + 1)
      $fdisplay(fd, "knee g2n %.6f %.9e", probe2n.knee_time[k], probe2n.knee_level[k]);
    for (k = 0; k < probe2p.knee_time.size(); k = k + 1)
      $fdisplay(fd, "knee g2p %.6f %.9e", probe2p.knee_time[k], probe2p.knee_level[k]);
    $fdisplay(fd, "knee g1n %.6f %.9e", stop_ps, probe1n.level_at(stop_ps));
    $fdisplay(fd, "knee g1p %.6f %.9e", stop_ps, probe1p.level_at(stop_ps));
    $fdisplay(fd, "knee g2n %.6f %.9e", stop_ps, probe2n.level_at(stop_ps));
    $fdisplay(fd, "knee g2p %.6f %.9e", stop_ps, probe2p.level_at(stop_ps));
  endtask

  // stimulus: pd released before the first rising edge, a few periods at 40 MHz, then the pulses
  initial begin
    integer k, count, fd;
    logic settled;

    if ($value$plusargs("level=%s", level)) ;
    if ($value$plusargs("first_ps=%f", first_ps)) ;
    if ($value$plusargs("last_ps=%f", last_ps)) ;
    if ($value$plusargs("step_ps=%f", step_ps)) ;
    if ($value$plusargs("settle_ps=%f", settle_ps)) ;
    if ($value$plusargs("dump=%s", dump)) ;
    if (level != "high" && level != "low")
      $fatal(1, "pulse_test: level %s is neither high nor low", level);
    if (!(first_ps > 0.0) || !(last_ps >= first_ps) || !(step_ps > 0.0) || !(settle_ps > 0.0) || dump == "")
      $fatal(1, "pulse_test: pulses from %g to %g ps in %g ps steps, %g ps apart, into %s are out of range",
             first_ps, last_ps, step_ps, settle_ps, dump);

    #(power_up_ps - 0.25 * period) pd = 1'b0;
    for (k = 0; k < periods; k = k + 1) begin
      #(power_up_ps + k * period - $realtime) clk = 1'b1;
      #(0.5 * period) clk = 1'b0;
    end

    // a high pulse starts from clk low, a low pulse from clk high
    settled = level == "high" ? 1'b0 : 1'b1;
    if (settled) #(0.5 * period) clk = 1'b1;
    #(settle_ps);

    // widths counted in whole steps, so that no rounding builds up
    count = $rtoi($floor((last_ps - first_ps) / step_ps + 1.0e-6)) + 1;
    for (k = 0; k < count; k = k + 1) begin
      pulse_start.push_back($realtime);
      clk = ~settled;
      #(first_ps + k * step_ps) clk = settled;
      pulse_end.push_back($realtime);
      #(settle_ps);
    end
    stop_ps = $realtime;

    fd = $fopen(dump, "w");
    if (fd == 0) $fatal(1, "pulse_test: cannot write %s", dump);
    for (k = 0; k < pulse_start.size(); k = k + 1)
      $fdisplay(fd, "pulse %.6f %.6f", pulse_start[k], pulse_end[k]);
    write_knees(fd);
    $fclose(fd);

    $display("pulses level=%s count=%0d first_ps=%0.3f step_ps=%0.3f", level, count, first_ps, step_ps);
    $finish;
  end

endmodule
