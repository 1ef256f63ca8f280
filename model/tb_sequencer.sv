`timescale 1ns / 1fs

module tb_sequencer;

  // Six prescaled cycles of eight r0 cycles (two in the synchroniser, four in the count), less
  // the four r0 cycles before the prescaler's first edge. The prescaler and this count both take
  // rising edges of r0, and the tolerance covers an enable that lands on one.
  localparam int ready_edges = 44;
  localparam int edge_tolerance = 1;

  // Up to two periods until synced falls, five more to ph270's last rise (four hand-offs of a
  // cycle and a quarter) and its high time, under a period, so eight
  localparam real latency_periods = 8.0;
  // A disable as the gates open holds the entry open until b270 has opened, so synced falls up to
  // seven periods after en, and the last rise and its high time follow within six more, so thirteen
  localparam real opening_latency_periods = 13.0;
  localparam real runt_fraction = 1.0 / 3.0;
  localparam real period_tolerance = 0.05;
  localparam int run_periods = 40;
  localparam int ready_limit_ns = 1000;
  localparam int start_limit_periods = 20;
  localparam int printed_failures = 50;

  real vdd = 0.0;
  real vss = 0.0;
  real vref = 1.2;
  real iref = 10.0e-6;
  logic en = 1'b0;
  wire ph0, ph90, ph180, ph270, ready;
  wire [3:0] phase = {ph270, ph180, ph90, ph0};

  rotor dut (
    .vdd(vdd), .vss(vss), .vref(vref), .iref(iref), .en(en),
    .ph0(ph0), .ph90(ph90), .ph180(ph180), .ph270(ph270), .ready(ready)
  );

  int failures = 0;
  logic quiet = 1'b1;
  logic running = 1'b0;
  logic opening = 1'b0;
  real period;

  function automatic string phase_name(int k);
    return $sformatf("ph%0d", 90 * k);
  endfunction

  task automatic fail(string message);
    failures++;
    if (failures <= printed_failures) $display("FAIL at %.3f ns: %s", $realtime, message);
  endtask

  // nothing moves while disabled
  always @(phase) if (quiet && $realtime > 0) fail($sformatf("phases moved to %b while disabled", phase));
  always @(posedge ready) if (quiet) fail("ready rose while disabled");
  always @(posedge dut.open) if (quiet) fail("open rose while disabled");
  always @(posedge ready) if (en !== 1'b1) fail("ready rose with en low");
  always @(posedge ready) #(period / 4.0) if (dut.open !== 1'b1) fail("ready high without open");

  // counted cycles to ready
  int r0_edges = 0;
  always @(posedge dut.r0) r0_edges++;

  always @(posedge dut.en_int) begin : count_to_ready
    int start;
    start = r0_edges;
    @(posedge ready or negedge dut.en_int);
    if (ready === 1'b1 && (r0_edges - start < ready_edges - edge_tolerance
                           || r0_edges - start > ready_edges + edge_tolerance))
      fail($sformatf("ready rose after %0d r0 cycles, not %0d", r0_edges - start, ready_edges));
  end

  // pulse widths and periods of each phase
  realtime first_rise [4];
  realtime last_rise [4];

  for (genvar k = 0; k < 4; k++) begin : watch
    wire out = phase[k];
    realtime last_fall;
    bit started = 0;
    bit have_rise = 0;
    bit have_fall = 0;

    always @(posedge dut.open) started = 0;

    always @(posedge out) begin
      if (have_fall && $realtime - last_fall < runt_fraction * period)
        fail($sformatf("%s low for only %.1f ps", phase_name(k), 1.0e3 * ($realtime - last_fall)));
      if (started && $realtime - last_rise[k] < (1.0 - period_tolerance) * period)
        fail($sformatf("%s rose %.1f ps after its last rise", phase_name(k), 1.0e3 * ($realtime - last_rise[k])));
      if (started && $realtime - last_rise[k] > (1.0 + period_tolerance) * period)
        fail($sformatf("%s missed a period (%.1f ps since its last rise)",
                       phase_name(k), 1.0e3 * ($realtime - last_rise[k])));
      if (!started) first_rise[k] = $realtime;
      started = 1;
      have_rise = 1;
      last_rise[k] = $realtime;
    end

    always @(negedge out) begin
      if (have_rise && $realtime - last_rise[k] < runt_fraction * period)
        fail($sformatf("%s high for only %.1f ps", phase_name(k), 1.0e3 * ($realtime - last_rise[k])));
      have_fall = 1;
      last_fall = $realtime;
    end
  end

  wire [3:0] started = {watch[3].started, watch[2].started, watch[1].started, watch[0].started};

  // ph0 first, ph270 last, all within one period
  task automatic check_order(bit last);
    realtime times [4];
    string which;
    which = last ? "last" : "first";
    for (int k = 0; k < 4; k++) times[k] = last ? last_rise[k] : first_rise[k];
    for (int k = 1; k < 4; k++)
      if (!(times[k] > times[k - 1]))
        fail($sformatf("%s pulse of %s at %.3f ns not after %s at %.3f ns",
                       which, phase_name(k), times[k], phase_name(k - 1), times[k - 1]));
    if (times[3] - times[0] >= period)
      fail($sformatf("%s pulses spread over %.1f ps, a period or more", which, 1.0e3 * (times[3] - times[0])));
  endtask

  task automatic check_running();
    for (int k = 0; k < 4; k++)
      if ($realtime - last_rise[k] > (1.0 + period_tolerance) * period)
        fail($sformatf("%s not toggling while enabled", phase_name(k)));
  endtask

  // Icarus 12 aborts on disable fork inside an automatic task, so the tasks that fork are static
  task release_and_run();
    realtime ready_time;

    quiet = 1'b0;
    en = 1'b1;

    fork
      wait (ready === 1'b1);
      begin
        repeat (ready_limit_ns) #1;
        fail($sformatf("ready did not rise within %0d ns of enable", ready_limit_ns));
      end
    join_any
    disable fork;
    ready_time = $realtime;

    // open rose with ready and cleared the flags, and no phase can start within a period of it
    #(period);
    fork
      wait (started === 4'b1111);
      begin
        repeat (start_limit_periods) #(period);
        fail($sformatf("phases started %b within %0d periods of ready", started, start_limit_periods));
      end
    join_any
    disable fork;
    #(period);
    if (started === 4'b1111) begin
      running = 1'b1;
      check_order(0);
      for (int k = 0; k < 4; k++)
        if (first_rise[k] <= ready_time) fail($sformatf("%s started before ready", phase_name(k)));
    end

    #(run_periods * period);
    check_running();
  endtask

  // A disable that lands as the gates open, a number of quarter periods after synced opens: either
  // no gate opens, or all four open and shut in order, with no runt (the watchers above)
  task abort_at(int quarters);
    quiet = 1'b0;
    en = 1'b1;
    fork
      wait (dut.synced === 1'b1);
      begin
        repeat (ready_limit_ns) #1;
        fail($sformatf("synced did not rise within %0d ns of enable", ready_limit_ns));
      end
    join_any
    disable fork;
    #(quarters * period / 4.0);
    opening = 1'b1;
    en = 1'b0;
    #(opening_latency_periods * period);
    opening = 1'b0;
    if (started !== 4'b0000 && started !== 4'b1111)
      fail($sformatf("disable %0d quarter periods after synced opened gates %b only", quarters, started));
    if (started === 4'b1111) begin
      check_order(0);
      check_order(1);
    end
  endtask

  task automatic disable_for(real low_ns);
    en = 1'b0;
    #(low_ns);
  endtask

  // each disable lasts longer than a period, and the next comes well after the latency
  always @(negedge en) begin : after_disable
    #(period);
    if (dut.open !== 1'b0) fail("open still high one r0 period after en fell");
    if (ready !== 1'b0) fail("ready still high one r0 period after en fell");
    #(((opening ? opening_latency_periods : latency_periods) - 1.0) * period);
    if (running) check_order(1);
    running = 1'b0;
    if (en === 1'b0) quiet = 1'b1;
  end

  initial begin
    real settle_ns, below_good;
    realtime supply_time;

    #1;
    period = dut.period / 1.0e-9;
    settle_ns = dut.t_settle / 1.0e-9;
    below_good = 0.9 * dut.vdd_good;

    // en high with vdd below vdd_good
    vdd = below_good;
    #20 en = 1'b1;
    #(settle_ns + 50.0) en = 1'b0;

    // en high with vdd up but not settled
    #20 vdd = 1.8;
    supply_time = $realtime;
    #(0.2 * settle_ns) en = 1'b1;
    #(0.5 * settle_ns) en = 1'b0;
    #(supply_time + settle_ns + 20.0 - $realtime);

    // release, long disable, release, short disable
    release_and_run();
    disable_for(40.0);
    release_and_run();
    disable_for(2.0);
    release_and_run();
    disable_for(40.0);

    // disables over the whole opening, a quarter period apart
    for (int quarters = 0; quarters < 28; quarters++) begin
      abort_at(quarters);
      disable_for(20.0);
    end

    if (failures > printed_failures) $display("(%0d failures not printed)", failures - printed_failures);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
