module sequencer (
  input  logic clk,
  input  logic rst_n,
  output logic open,
  output logic ready
);

  logic [1:0] sync;
  logic [1:0] count;
  logic       done;

  // reset synchroniser
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) sync <= 2'b00;
    else        sync <= {sync[0], 1'b1};

  // Count and done take rst_n directly so that open falls at once. They hold
  // their reset values until the synchroniser output rises, so the release of
  // rst_n never meets their recovery window.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      count <= 2'd0;
      done  <= 1'b0;
    end else if (sync[1] && !done) begin
      count <= count + 2'd1;
      done  <= count == 2'd3;
    end

  assign open  = done;
  assign ready = done;

endmodule
