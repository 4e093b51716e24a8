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

  function automatic bit set_parameter(string name, real value);
    if (name == "vdd_v") vdd_v = value;
    else if (name == "vdd_tolerance_v") vdd_tolerance_v = value;
    else if (name == "vref_low_v") vref_low_v = value;
    else if (name == "vref_high_v") vref_high_v = value;
    else if (name == "setup_ns") setup_ns = value;
    else if (name == "hold_ns") hold_ns = value;
    else if (name == "t_rd_ns") t_rd_ns = value;
    else if (name == "t_sense_ns") t_sense_ns = value;
    else if (name == "t_decide_ns") t_decide_ns = value;
    else if (name == "t_pulse_ns") t_pulse_ns = value;
    else if (name == "t_amp0_ns") t_amp0_ns = value;
    else if (name == "t_amp1_ns") t_amp1_ns = value;
    else if (name == "t_q_fall_ns") t_q_fall_ns = value;
    else if (name == "t_q_rise_ns") t_q_rise_ns = value;
    else if (name == "t_rwl_ns") t_rwl_ns = value;
    else if (name == "t_rbl_ns") t_rbl_ns = value;
    else if (name == "t_wr_ph_ns") t_wr_ph_ns = value;
    else if (name == "t_write_ns") t_write_ns = value;
    else if (name == "leak_per_bit_na") leak_per_bit_na = value;
    else return 0;
    return 1;
  endfunction

  localparam int PARAMETERS = 19;

  initial begin : load
    string path, line;
    reg [8*40-1:0] name, equals;
    int fd, count, found;
    real value;
    if (!$value$plusargs("params=%s", path))
      $fatal(1, "nerve_store: no +params=FILE");
    fd = $fopen(path, "r");
    if (fd == 0)
      $fatal(1, "nerve_store: cannot open %s", path);
    found = 0;
    // skip comment lines, which name the run that wrote the file
    while ($fgets(line, fd)) begin
      if (line.len() > 0 && line[0] == "#")
        continue;
      count = $sscanf(line, "%s %s %f", name, equals, value);
      if (count == 3 && string'(equals) == "=" && set_parameter(string'(name), value))
        found += 1;
      else if (count > 0)
        $fatal(1, "nerve_store: %s: cannot read the line of %0s", path, name);
    end
    $fclose(fd);
    if (found != PARAMETERS)
      $fatal(1, "nerve_store: %s holds %0d of the %0d parameters", path, found, PARAMETERS);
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

  // Latch at the rising edge. An input that changed inside the setup window
  // is latched as unknown.
  logic cs_l, we_l;
  logic [3:0] a_l;
  logic [BITS-1:0] d_l;
  int access = 0;
  always @(posedge CLK) begin
    rise_at = $realtime;
    access += 1;
    cs_l = ($realtime - cs_at < setup_ns) ? 'x : CS;
    we_l = ($realtime - we_at < setup_ns) ? 'x : WE;
    a_l = ($realtime - a_at < setup_ns) ? 'x : a_in;
    d_l = ($realtime - d_at < setup_ns) ? 'x : d_in;
    if (cs_l !== 1'b0)
      start_access(access, rise_at, cs_l, we_l, a_l, d_l);
  end
  always @(negedge CLK) fall_at = $realtime;

  // an input that changes inside the hold window spoils this access
  logic hold_broken;
  always @(posedge CLK) hold_broken = 0;
  always @(CS or WE or a_in or d_in)
    if (CLK === 1'b1 && $realtime - rise_at < hold_ns)
      hold_broken = 1;

  function automatic bit supply_good();
    return (VDD >= vdd_v - vdd_tolerance_v) && (VDD <= vdd_v + vdd_tolerance_v)
        && (VSS >= -vdd_tolerance_v) && (VSS <= vdd_tolerance_v)
        && (VREF >= vref_low_v) && (VREF <= vref_high_v);
  endfunction

  task automatic start_access(int number, realtime started, logic cs, logic we,
                              logic [3:0] a, logic [BITS-1:0] d);
    fork
      begin
        #(hold_ns);
        if (hold_broken) begin
          cs = 'x;
          we = 'x;
          a = 'x;
          d = 'x;
        end
        if (cs === 1'b1 && we === 1'b0)
          read(started, a);
        else if (cs === 1'b1 && we === 1'b1)
          write(number, started, a, d);
        else
          fork
            read(started, 'x);
            write(number, started, a, 'x);
          join
      end
    join_none
  endtask

  // Read access
  // SA_EN rises t_rd + t_sense after the edge. Each bit decides t_amp after
  // SA_EN, Q_EN opens t_decide after SA_EN, and Q settles t_q after the later
  // of the two. The bitline must have developed before SA_EN rises.
  task automatic read(realtime started, logic [3:0] a);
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
    word = (^a === 1'bx) ? 'x : mem[a];
    for (int bit_index = 0; bit_index < BITS; bit_index++) begin
      value[bit_index] = supply_ok ? word[bit_index] : 1'bx;
      if (value[bit_index] === 1'b0 && develop > sa_en)
        value[bit_index] = 1'bx;
      decision = sa_en + ((value[bit_index] === 1'b1) ? t_amp1_ns : t_amp0_ns);
      if (decision > q_en_close)
        value[bit_index] = 1'bx;
      ready[bit_index] = (decision > q_en_open) ? decision : q_en_open;
    end

    // Settle the bits in the order of their ready times. Q_EN closes when
    // CLK falls, if that comes before the end of its pulse, so a bit that is
    // ready after CLK falls is unknown.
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
          if (fall_at > started)
            value[bit_index] = 1'bx;
          q[bit_index] <= #(settle_ns(value[bit_index])) value[bit_index];
        end
    end
  endtask

  function automatic real settle_ns(logic level);
    if (level === 1'b1)
      return t_q_rise_ns;
    if (level === 1'b0)
      return t_q_fall_ns;
    return (t_q_rise_ns > t_q_fall_ns) ? t_q_rise_ns : t_q_fall_ns;
  endfunction

  // Write access
  // WWL is up from t_wr_ph after the rising edge until CLK falls, and the
  // cell flips t_write after WWL rises.
  task automatic write(int number, realtime started, logic [3:0] a, logic [BITS-1:0] d);
    realtime flip;
    logic supply_ok;
    flip = started + t_wr_ph_ns + t_write_ns;
    supply_ok = supply_good();
    #(flip - $realtime);
    if (fall_at > started) begin
      $warning("nerve_store: write %0d at %0t: WWL lasted %.3f ns, shorter than the write time of %.3f ns",
               number, started, fall_at - started - t_wr_ph_ns, t_write_ns);
      d = 'x;
    end
    if (!supply_ok)
      d = 'x;
    if (^a === 1'bx)
      for (int word_index = 0; word_index < WORDS; word_index++)
        mem[word_index] = 'x;
    else
      mem[a] = d;
  endtask

endmodule
