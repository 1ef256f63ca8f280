`timescale 1ns / 1fs

module tb_reset;

  // The model's power-up reset falls at 1 ps and the cell models add 1 ps a stage, so sampling
  // starts at 10 ps.
  localparam real sample_start_ns = 0.01;
  localparam real sample_step_ns = 0.1;
  localparam int ready_limit_ns = 1000;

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

  wire [6:0] outputs = {dut.control.open, dut.control.ready, ready, ph270, ph180, ph90, ph0};

  function automatic string output_name(int index);
    case (index)
      0: return "ph0";
      1: return "ph90";
      2: return "ph180";
      3: return "ph270";
      4: return "ready";
      5: return "sequencer ready";
      default: return "sequencer open";
    endcase
  endfunction

  int unknowns = 0;
  bit sampling = 0;

  // one sample is one output at one instant
  task automatic sample();
    for (int i = 0; i < 7; i++)
      if ($isunknown(outputs[i])) begin
        unknowns++;
        if (unknowns <= 20) $display("UNKNOWN at %.3f ns: %s is %b", $realtime, output_name(i), outputs[i]);
      end
  endtask

  always @(outputs) if (sampling) sample();

  initial begin
    #(sample_start_ns);
    sampling = 1;
    forever begin
      sample();
      #(sample_step_ns);
    end
  end

  // static, as Icarus 12 aborts on disable fork inside an automatic task
  task wait_ready();
    fork
      wait (ready === 1'b1);
      begin
        repeat (ready_limit_ns) #1;
        $fatal(1, "tb_reset: ready did not rise within %0d ns of enable", ready_limit_ns);
      end
    join_any
    disable fork;
  endtask

  initial begin
    real settle_ns;

    #(sample_start_ns);
    settle_ns = dut.t_settle / 1.0e-9;

    // power-up with en low
    vdd = 1.8;
    #(settle_ns + 20.0);

    // run, then a short and a long reset while running
    en = 1'b1;
    wait_ready();
    #20 en = 1'b0;
    #2 en = 1'b1;
    wait_ready();
    #20 en = 1'b0;
    #40;

    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
