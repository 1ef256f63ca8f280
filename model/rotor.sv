`timescale 1ns / 1fs

module rotor (
  input  var real  vdd,
  input  var real  vss,
  input  var real  vref,
  input  var real  iref,
  input  logic     en,
  output logic     ph0,
  output logic     ph90,
  output logic     ph180,
  output logic     ph270,
  output logic     ready
);

  localparam real ns = 1.0e-9;
  localparam real pi = 3.14159265358979;

  // fixed levels, not fitted
  localparam real v_kick = 1.0e-3;        // differential level the kick leaves on the line
  localparam real v_receiver = 20.0e-3;   // envelope at which the receivers start to toggle
  localparam real v_floor = 1.0e-6;       // envelope taken as gone
  localparam real t_collapse = 50.0e-12;  // decay time of the wave once the shorts close

  // parameters
  localparam int parameter_count = 12;
  real values [parameter_count];
  int seen [parameter_count];

  real l_total, r_total, c_line, c_array, c_load, g_array, swing;
  real t_quench, t_path, duty, vdd_good, t_settle;

  // derived figures
  real c_total, loss, frequency, period, g_need, sigma, high_time, handoff;
  logic loaded = 1'b0;

  function automatic string parameter_name(int index);
    case (index)
      0: return "l_total";
      1: return "r_total";
      2: return "c_line";
      3: return "c_array";
      4: return "c_load";
      5: return "g_array";
      6: return "swing";
      7: return "t_quench";
      8: return "t_path";
      9: return "duty";
      10: return "vdd_good";
      11: return "t_settle";
      default: return "";
    endcase
  endfunction

  function automatic bit is_digit(byte character);
    return character >= "0" && character <= "9";
  endfunction

  // Icarus reads "\r" as a plain r, so the control characters go by code
  function automatic bit is_space(byte character);
    return character == " " || character == 8'd9 || character == 8'd10 || character == 8'd13;
  endfunction

  // sign, digits with an optional point, optional exponent, nothing else
  function automatic bit is_number(string text);
    int i = 0;
    int digits = 0;
    int exponent_digits = 0;
    if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
    while (i < text.len() && is_digit(text[i])) begin i++; digits++; end
    if (i < text.len() && text[i] == ".") begin
      i++;
      while (i < text.len() && is_digit(text[i])) begin i++; digits++; end
    end
    if (digits == 0) return 0;
    if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
      i++;
      if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
      while (i < text.len() && is_digit(text[i])) begin i++; exponent_digits++; end
      if (exponent_digits == 0) return 0;
    end
    return i == text.len();
  endfunction

  task static read_parameters();
    localparam int line_limit = 1024;
    reg [8 * line_limit - 1:0] buffer;
    string path, line, word;
    string words [$];
    byte character;
    int file, line_number, index;
    real value;

    if (!$value$plusargs("params=%s", path)) $fatal(1, "rotor: no +params=PATH given");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "rotor: cannot open parameter file %s", path);

    line_number = 0;
    while ($fgets(buffer, file) != 0) begin
      line = string'(buffer);
      line_number++;
      if (line.len() == line_limit && line[line_limit - 1] != 8'd10)
        $fatal(1, "rotor: %s:%0d: line longer than %0d characters", path, line_number, line_limit - 1);

      // words before any comment
      words.delete();
      word = "";
      for (int i = 0; i < line.len() && line[i] != "#"; i++) begin
        character = line[i];
        if (is_space(character)) begin
          if (word.len() > 0) words.push_back(word);
          word = "";
        end else begin
          word = {word, character};
        end
      end
      if (word.len() > 0) words.push_back(word);
      if (words.size() > 0) begin
        if (words.size() != 2)
          $fatal(1, "rotor: %s:%0d: expected a name and one value, found %0d words", path, line_number, words.size());

        index = -1;
        for (int i = 0; i < parameter_count; i++) if (parameter_name(i) == words[0]) index = i;
        if (index < 0) $fatal(1, "rotor: %s:%0d: unknown parameter %s", path, line_number, words[0]);
        if (seen[index] > 0) $fatal(1, "rotor: %s:%0d: %s given twice", path, line_number, words[0]);
        if (!is_number(words[1]))
          $fatal(1, "rotor: %s:%0d: value of %s is not a number: %s", path, line_number, words[0], words[1]);
        value = words[1].atoreal();
        if (value - value != 0.0 || !(value > 0.0))
          $fatal(1, "rotor: %s:%0d: %s must be finite and positive, not %s", path, line_number, words[0], words[1]);
        values[index] = value;
        seen[index] = 1;
      end
    end
    $fclose(file);

    for (int i = 0; i < parameter_count; i++)
      if (seen[i] == 0) $fatal(1, "rotor: %s: parameter %s is missing", path, parameter_name(i));

    l_total  = values[0];
    r_total  = values[1];
    c_line   = values[2];
    c_array  = values[3];
    c_load   = values[4];
    g_array  = values[5];
    swing    = values[6];
    t_quench = values[7];
    t_path   = values[8];
    duty     = values[9];
    vdd_good = values[10];
    t_settle = values[11];
    if (duty >= 100.0) $fatal(1, "rotor: %s: duty must be below 100 percent, not %g", path, duty);
  endtask

  initial begin
    read_parameters();

    // The wave passes the crossing twice a period. The array cancels the line's loss, which leaves
    // the wave slower than the lossless line by the root below, about 1% at a Q near 7.5.
    c_total = c_line + c_array + c_load;
    loss = r_total * r_total * c_total / (pi * pi * l_total);
    if (loss >= 1.0) $fatal(1, "rotor: a line this lossy has no travelling wave (r^2 c / pi^2 l = %g)", loss);
    frequency = 1.0 / (2.0 * $sqrt(l_total * c_total)) * $sqrt(1.0 - loss);
    period = 1.0 / frequency;

    // With g_array at or below g_need the envelope never grows past the kick, so nothing starts.
    g_need = r_total * c_total / l_total;
    sigma = (g_array - g_need) / (2.0 * c_total);

    high_time = duty / 100.0 * period;
    handoff = 0.375 * period;
    loaded = 1'b1;
  end

  // Rails good once vdd has stayed at or above vdd_good for t_settle. vss, vref and iref are
  // ports only, as the model takes the regulators to be in regulation.
  logic rails_good = 1'b0;

  always begin : rails
    rails_good = 1'b0;
    wait (loaded && vdd >= vdd_good);
    fork
      #(t_settle / ns) rails_good = 1'b1;
      wait (vdd < vdd_good);
    join_any
    disable fork;
    wait (vdd < vdd_good);
  end

  // The sequencer's reset acts on an edge, so en_int is held unknown for the first picosecond
  // and then falls, after every process has started.
  logic powered = 1'b0;
  initial #(1.0e-12 / ns) powered = 1'b1;

  // enable and quench
  wire en_int = powered ? en === 1'b1 && rails_good : 1'bx;
  wire quench_released;
  logic en_late = 1'b0;
  wire busy;

  assign #(t_quench / ns, 0) quench_released = en_int;

  // the late enable holds the shorts open until the last gate has shut
  always_latch
    if (quench_released) en_late = 1'b1;
    else if (!en_int && !busy) en_late = 1'b0;

  // ring
  real envelope = 0.0;
  logic r0 = 1'b0, r90 = 1'b0, r180 = 1'b0, r270 = 1'b0;

  // The kick fixes the forward direction, so tap 14 crosses a quarter period after tap 0. Each
  // receiver rises t_path after its upward crossing and falls t_path after the downward one.
  always begin : ring
    realtime start;
    int quarter;

    wait (en_late === 1'b1);
    if (envelope < v_kick) envelope = v_kick;
    start = $realtime;
    quarter = 0;
    while (en_late === 1'b1 || envelope >= v_floor) begin
      case (quarter % 4)
        0: begin
          if (envelope >= v_receiver) r0 <= #(t_path / ns) 1'b1;
          r180 <= #(t_path / ns) 1'b0;
        end
        1: begin
          if (envelope >= v_receiver) r90 <= #(t_path / ns) 1'b1;
          r270 <= #(t_path / ns) 1'b0;
        end
        2: begin
          if (envelope >= v_receiver) r180 <= #(t_path / ns) 1'b1;
          r0 <= #(t_path / ns) 1'b0;
        end
        3: begin
          if (envelope >= v_receiver) r270 <= #(t_path / ns) 1'b1;
          r90 <= #(t_path / ns) 1'b0;
        end
      endcase
      quarter++;
      #(start + quarter * period / 4.0 / ns - $realtime);

      if (en_late === 1'b1) envelope = envelope * $exp(sigma * period / 4.0);
      else envelope = envelope * $exp(-period / 4.0 / t_collapse);
      // the amplitude loop holds the envelope at swing
      if (envelope > swing) envelope = swing;
    end
    envelope = 0.0;
  end

  // prescaler, counting rising edges of r0, which reach it through an inverter
  logic [2:0] prescale = 3'd0;

  always @(posedge r0 or negedge en_int)
    if (!en_int) prescale <= 3'd0;
    else         prescale <= prescale + 3'd1;

  // sequencer
  wire open;

  sequencer control (
    .clk   (prescale[2]),
    .rst_n (en_int),
    .open  (open),
    .ready (ready)
  );

  // synchroniser
  logic [1:0] open_sync = 2'b00;
  wire synced = open_sync[1];

  // Each hand-off settles 3/8 of a period after its launching edge, past the next phase's
  // nearest rising edge, so it is taken a cycle and a quarter after the launch.
  logic b0 = 1'b0, b90 = 1'b0, b180 = 1'b0, b270 = 1'b0;
  wire to_b0, to_b90, to_b180, to_b270;

  assign #(handoff / ns) to_b0 = synced;
  assign #(handoff / ns) to_b90 = b0;
  assign #(handoff / ns) to_b180 = b90;
  assign #(handoff / ns) to_b270 = b180;

  // hold-back stages, three on ph0, two on ph90, one on ph180; each phase's flip-flops are clocked by the
  // preceding phase's receiver, a quarter period ahead of its own
  logic [2:0] hold0 = 3'b000;
  logic [1:0] hold90 = 2'b00;
  logic hold180 = 1'b0;

  always @(posedge r270 or negedge en_late)
    if (!en_late) {b0, hold0} <= 4'b0;
    else begin
      b0 <= to_b0;
      hold0 <= {hold0[1:0], b0};
    end

  always @(posedge r0 or negedge en_late)
    if (!en_late) {b90, hold90} <= 3'b0;
    else begin
      b90 <= to_b90;
      hold90 <= {hold90[0], b90};
    end

  always @(posedge r90 or negedge en_late)
    if (!en_late) {b180, hold180} <= 2'b0;
    else begin
      b180 <= to_b180;
      hold180 <= b180;
    end

  // Once synced has opened, the entry holds open until b270 has opened too, so every run of open is
  // longer than the chain. busy covers the run from synced to a cycle after b270, with no gap.
  logic idle_n = 1'b0;
  assign busy = synced || idle_n;

  always @(posedge r180 or negedge en_late)
    if (!en_late) {open_sync, b270, idle_n} <= 4'b0;
    else begin
      open_sync <= {open_sync[0], open || (synced && !b270)};
      b270 <= to_b270;
      idle_n <= b270;
    end

  // clock gates and set-reset drivers
  wire [3:0] receiver = {r270, r180, r90, r0};
  wire [3:0] gate_input = {b270, hold180, hold90[1], hold0[2]};
  wire [3:0] phase;

  // The gate inputs move on the preceding receiver's rising edge, a quarter period before their own,
  // while the latch holds, so the edge after it still sees the enable from before.
  for (genvar k = 0; k < 4; k++) begin : gate
    wire clock = receiver[k];
    wire data = gate_input[k];
    logic enable = 1'b0;
    logic out = 1'b0;

    always_latch
      if (!en_late) enable = 1'b0;
      else if (!clock) enable = data;

    always @(posedge clock or negedge en_late)
      if (!en_late) out <= 1'b0;
      else if (enable) begin
        out <= 1'b1;
        out <= #(high_time / ns) 1'b0;
      end

    assign phase[k] = out;
  end

  assign {ph270, ph180, ph90, ph0} = phase;

endmodule
