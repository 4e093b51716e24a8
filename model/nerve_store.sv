// nerve-store real-number model
`timescale 1ns/1ps

module nerve_store (
  input  logic CLK, CS, WE,
  input  logic A0, A1, A2, A3,
  input  logic D0, D1, D2, D3, D4, D5, D6, D7,
  input  logic D8, D9, D10, D11, D12, D13, D14, D15,
  input  real  VREF,
  output logic Q0, Q1, Q2, Q3, Q4, Q5, Q6, Q7,
  output logic Q8, Q9, Q10, Q11, Q12, Q13, Q14, Q15,
  input  real  VDD, VSS
);

  localparam int WORDS = 16;
  localparam int BITS = 16;

  logic [BITS-1:0] mem [0:WORDS-1];
  logic [BITS-1:0] q;
  real leakage_current_a;

  // parameters, one "name = value" a line
  real vdd_v, vdd_tolerance_v, vref_low_v, vref_high_v;
  real setup_ns, hold_ns;
  real t_rd_ns, t_sense_ns, t_decide_ns, t_pulse_ns;
  real t_amp0_ns, t_amp1_ns, t_q_fall_ns, t_q_rise_ns;
  real t_rwl_ns, t_rbl_ns, t_wr_ph_ns, t_write_ns, leak_per_bit_na;
  real t_clk_low_ns, t_capture_ns, t_close_ns;

  localparam int PARAMETERS = 22;
  string names [PARAMETERS] = '{
    "vdd_v", "vdd_tolerance_v", "vref_low_v", "vref_high_v", "setup_ns", "hold_ns",
    "t_rd_ns", "t_sense_ns", "t_decide_ns", "t_pulse_ns", "t_amp0_ns", "t_amp1_ns",
    "t_q_fall_ns", "t_q_rise_ns", "t_rwl_ns", "t_rbl_ns", "t_wr_ph_ns", "t_write_ns",
    "leak_per_bit_na", "t_clk_low_ns", "t_capture_ns", "t_close_ns"};

  function automatic int parameter_index(string name);
    for (int index = 0; index < PARAMETERS; index++)
      if (name == names[index])
        return index;
    return -1;
  endfunction

  task automatic set_parameter(int index, real value);
    case (index)
      0: vdd_v = value;
      1: vdd_tolerance_v = value;
      2: vref_low_v = value;
      3: vref_high_v = value;
      4: setup_ns = value;
      5: hold_ns = value;
      6: t_rd_ns = value;
      7: t_sense_ns = value;
      8: t_decide_ns = value;
      9: t_pulse_ns = value;
      10: t_amp0_ns = value;
      11: t_amp1_ns = value;
      12: t_q_fall_ns = value;
      13: t_q_rise_ns = value;
      14: t_rwl_ns = value;
      15: t_rbl_ns = value;
      16: t_wr_ph_ns = value;
      17: t_write_ns = value;
      18: leak_per_bit_na = value;
      19: t_clk_low_ns = value;
      20: t_capture_ns = value;
      21: t_close_ns = value;
    endcase
  endtask

  initial begin : load
    string path, line;
    reg [8*40-1:0] name, equals;
    int fd, count, index;
    bit seen [PARAMETERS];
    real value;
    if (!$value$plusargs("params=%s", path))
      $fatal(1, "nerve_store: no +params=FILE");
    fd = $fopen(path, "r");
    if (fd == 0)
      $fatal(1, "nerve_store: cannot open %s", path);

    // read each name once; comment lines name the run that wrote the file
    while ($fgets(line, fd)) begin
      if (line.len() > 0 && line[0] == "#")
        continue;
      count = $sscanf(line, "%s %s %f", name, equals, value);
      if (count <= 0)
        continue;
      index = (count == 3 && string'(equals) == "=") ? parameter_index(string'(name)) : -1;
      if (index < 0)
        $fatal(1, "nerve_store: %s: cannot read the line of %0s", path, name);
      if (seen[index])
        $fatal(1, "nerve_store: %s: %0s is given twice", path, name);
      seen[index] = 1;
      set_parameter(index, value);
    end
    $fclose(fd);

    // every name must have come
    for (index = 0; index < PARAMETERS; index++)
      if (!seen[index])
        $fatal(1, "nerve_store: %s: no value for %0s", path, names[index]);
    leakage_current_a = WORDS * BITS * leak_per_bit_na * 1e-9;
    q = 'x;
  end

  assign {Q15, Q14, Q13, Q12, Q11, Q10, Q9, Q8, Q7, Q6, Q5, Q4, Q3, Q2, Q1, Q0} = q;

  // inputs and their last change
  wire [3:0] a_in = {A3, A2, A1, A0};
  wire [BITS-1:0] d_in = {D15, D14, D13, D12, D11, D10, D9, D8, D7, D6, D5, D4, D3, D2, D1, D0};
  realtime cs_at = -1e9, we_at = -1e9, a_at = -1e9, d_at = -1e9;
  realtime rise_at = -1e9, fall_at = -1e9;
  always @(CS) cs_at = $realtime;
  always @(WE) we_at = $realtime;
  always @(a_in) a_at = $realtime;
  always @(d_in) d_at = $realtime;

  // Hold flags, cleared at every rising edge. A and D keep one a bit, so
  // that only the words and bits that moved become unknown.
  logic cs_held, we_held;
  logic [3:0] a_moved, a_last;
  logic [BITS-1:0] d_moved, d_last;
  always @(CS) if (inside_hold()) cs_held = 0;
  always @(WE) if (inside_hold()) we_held = 0;
  always @(a_in) begin
    if (inside_hold()) a_moved = a_moved | (a_in ^ a_last);
    a_last = a_in;
  end
  always @(d_in) begin
    if (inside_hold()) d_moved = d_moved | (d_in ^ d_last);
    d_last = d_in;
  end

  function automatic bit inside_hold();
    return CLK === 1'b1 && $realtime - rise_at < hold_ns;
  endfunction

  // Latch at the rising edge. An input that changed inside the setup window
  // is latched as unknown, and so is one that changes inside the hold window.
  int access = 0;
  always @(posedge CLK) begin
    logic cs_l, we_l, short_low;
    logic [3:0] a_l;
    logic [BITS-1:0] d_l;
    short_low = ($realtime - fall_at < t_clk_low_ns);
    rise_at = $realtime;
    access += 1;
    cs_held = 1;
    we_held = 1;
    a_moved = 0;
    d_moved = 0;
    cs_l = ($realtime - cs_at < setup_ns) ? 'x : CS;
    we_l = ($realtime - we_at < setup_ns) ? 'x : WE;
    a_l = ($realtime - a_at < setup_ns) ? 'x : a_in;
    d_l = ($realtime - d_at < setup_ns) ? 'x : d_in;
    start_access(access, rise_at, cs_l, we_l, a_l, d_l, short_low);
  end
  always @(negedge CLK) fall_at = $realtime;

  function automatic bit supply_good();
    return (VDD >= vdd_v - vdd_tolerance_v) && (VDD <= vdd_v + vdd_tolerance_v)
        && (VSS >= -vdd_tolerance_v) && (VSS <= vdd_tolerance_v)
        && (VREF >= vref_low_v) && (VREF <= vref_high_v);
  endfunction

  // The access starts once the hold window has passed. An unknown CS or WE
  // gives a read, a write or both that may or may not happen.
  task automatic start_access(int number, realtime started, logic cs, logic we,
                              logic [3:0] a, logic [BITS-1:0] d, logic short_low);
    fork
      begin
        #(hold_ns);
        if (!cs_held) cs = 'x;
        if (!we_held) we = 'x;
        for (int bit_index = 0; bit_index < 4; bit_index++)
          if (a_moved[bit_index] !== 1'b0) a[bit_index] = 1'bx;
        for (int bit_index = 0; bit_index < BITS; bit_index++)
          if (d_moved[bit_index] !== 1'b0) d[bit_index] = 1'bx;
        if (cs === 1'b1 && we === 1'b0)
          read(started, a, short_low);
        else if (cs === 1'b1 && we === 1'b1)
          write(number, started, a, d, 1, short_low);
        else if (cs !== 1'b0)
          fork
            if (we !== 1'b1)
              read(started, a, 1);
            if (we !== 1'b0)
              write(number, started, a, d, 0, short_low);
          join
      end
    join_none
  endtask

  // Read access
  // SA_EN rises t_rd + t_sense after the edge. Each bit decides t_amp after
  // SA_EN, Q_EN opens t_decide after SA_EN, and Q settles t_q after the later
  // of the two. The bitline must have developed before SA_EN rises.
  task automatic read(realtime started, logic [3:0] a, logic spoiled);
    realtime sa_en, develop, q_en_open, q_en_close, decision, next;
    realtime ready [BITS];
    logic [BITS-1:0] word, value, settled;
    logic supply_ok;
    sa_en = started + t_rd_ns + t_sense_ns;
    develop = started + t_rwl_ns + t_rbl_ns;
    q_en_open = sa_en + t_decide_ns;
    q_en_close = q_en_open + t_pulse_ns;
    supply_ok = supply_good();
    #(sa_en - $realtime);
    word = (^a === 1'bx || spoiled) ? 'x : mem[a];
    for (int bit_index = 0; bit_index < BITS; bit_index++) begin
      value[bit_index] = supply_ok ? word[bit_index] : 1'bx;
      if (value[bit_index] === 1'b0 && develop > sa_en)
        value[bit_index] = 1'bx;
      decision = sa_en + ((value[bit_index] === 1'b1) ? t_amp1_ns : t_amp0_ns);
      ready[bit_index] = ((decision > q_en_open) ? decision : q_en_open) + t_capture_ns;
      if (ready[bit_index] > q_en_close)
        value[bit_index] = 1'bx;
    end

    // Settle the bits in the order of their capture times. Q_EN closes
    // t_close after CLK falls, if that comes before the end of its pulse, so
    // a bit that the output latch has not taken by then is unknown.
    settled = 0;
    while (settled !== '1) begin
      next = 1e9;
      for (int bit_index = 0; bit_index < BITS; bit_index++)
        if (!settled[bit_index] && ready[bit_index] < next)
          next = ready[bit_index];
      #(next - $realtime);
      for (int bit_index = 0; bit_index < BITS; bit_index++)
        if (!settled[bit_index] && ready[bit_index] == next) begin
          settled[bit_index] = 1;
          if (fall_at > started && fall_at + t_close_ns < next)
            value[bit_index] = 1'bx;
          q[bit_index] <= #(after_capture_ns(value[bit_index])) value[bit_index];
        end
    end
  endtask

  function automatic real after_capture_ns(logic level);
    return (settle_ns(level) > t_capture_ns) ? settle_ns(level) - t_capture_ns : 0.0;
  endfunction

  function automatic real settle_ns(logic level);
    if (level === 1'b1)
      return t_q_rise_ns;
    if (level === 1'b0)
      return t_q_fall_ns;
    return (t_q_rise_ns > t_q_fall_ns) ? t_q_rise_ns : t_q_fall_ns;
  endfunction

  // Write access
  // WWL is up from t_wr_ph after the rising edge until CLK falls, and the
  // cell flips t_write after WWL rises. A write that may not happen leaves
  // a bit unknown only where D differs from it, and an address with unknown
  // bits reaches every word that matches its known bits.
  task automatic write(int number, realtime started, logic [3:0] a, logic [BITS-1:0] d,
                       logic certain, logic spoiled);
    realtime flip;
    logic supply_ok;
    logic [3:0] known;
    flip = started + t_wr_ph_ns + t_write_ns;
    supply_ok = supply_good();
    #(flip - $realtime);
    if (fall_at > started) begin
      $warning("nerve_store: write %0d at %0t: WWL lasted %.3f ns, shorter than the write time of %.3f ns",
               number, started, fall_at - started - t_wr_ph_ns, t_write_ns);
      d = 'x;
    end
    if (!supply_ok || spoiled)
      d = 'x;
    for (int bit_index = 0; bit_index < 4; bit_index++)
      known[bit_index] = (a[bit_index] === 1'b0 || a[bit_index] === 1'b1);
    for (int word_index = 0; word_index < WORDS; word_index++)
      if (((word_index ^ a) & known) == 0) begin
        if (certain && known == 4'hf)
          mem[word_index] = d;
        else
          for (int bit_index = 0; bit_index < BITS; bit_index++)
            if (mem[word_index][bit_index] !== d[bit_index])
              mem[word_index][bit_index] = 1'bx;
      end
  endtask

endmodule
