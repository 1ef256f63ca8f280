`timescale 1ns / 1fs

module tb_frequency;

  localparam int periods = 64;
  localparam int settle_limit_ns = 100000;
  localparam int ready_limit_ns = 1000;
  localparam int edge_limit_ns = 1000;

  real vdd = 0.0;
  real vss = 0.0;
  real vref = 1.2;
  real iref = 10.0e-6;
  logic en = 1'b0;
  wire ph0, ph90, ph180, ph270, ready;

  rotor dut (
    .vdd(vdd), .vss(vss), .vref(vref), .iref(iref), .en(en),
    .ph0(ph0), .ph90(ph90), .ph180(ph180), .ph270(ph270), .ready(ready)
  );

  realtime enable_time, ready_time, first_edge;

  // The time axis starts at the enable, 5 ns after the rails are good, as in the transistor
  // startup bench, whose operating point begins with the rails settled.
  initial begin
    vdd = 1.8;
    fork
      wait (dut.rails_good === 1'b1);
      begin
        repeat (settle_limit_ns) #1;
        $fatal(1, "tb_frequency: rails not good within %0d ns", settle_limit_ns);
      end
    join_any
    disable fork;

    #5 en = 1'b1;
    enable_time = $realtime;
    fork
      wait (ready === 1'b1);
      begin
        repeat (ready_limit_ns) #1;
        $fatal(1, "tb_frequency: ready did not rise within %0d ns of enable", ready_limit_ns);
      end
    join_any
    disable fork;
    ready_time = $realtime;

    fork
      begin
        @(posedge ph0);
        first_edge = $realtime;
        repeat (periods) @(posedge ph0);
      end
      begin
        repeat (edge_limit_ns) #1;
        $fatal(1, "tb_frequency: ph0 gave fewer than %0d rising edges within %0d ns of ready",
               periods + 1, edge_limit_ns);
      end
    join_any
    disable fork;

    $display("freq_ghz = %.6f", periods / ($realtime - first_edge));
    $display("ready_ns = %.4f", ready_time - enable_time);
    $finish;
  end

endmodule
