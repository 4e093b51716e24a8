// Read sequence of the read bench, on the model
`timescale 1ns/1ps

module read_bench;
  localparam real PERIOD = 5.0;
  localparam real INPUT_DELAY = 0.5;

  logic clk = 0, cs = 0, we = 0;
  logic [3:0] a = 0;
  logic [15:0] d = 0;
  wire [15:0] q;
  real vdd, vref, vss = 0.0;

  nerve_store_words dut (
    .CLK(clk), .CS(cs), .WE(we), .A(a), .D(d), .VREF(vref), .Q(q),
    .VDD(vdd), .VSS(vss));

  // cycles: no access, write 1, read, write 0, read, write 1, read, no access
  localparam int CYCLES = 8;
  logic select [CYCLES] = '{0, 1, 1, 1, 1, 1, 1, 0};
  logic write [CYCLES] = '{0, 1, 0, 1, 0, 1, 0, 0};
  logic [15:0] data [CYCLES] = '{16'h0000, 16'hffff, 16'hffff, 16'h0000, 16'h0000, 16'hffff, 16'hffff, 16'hffff};

  // clock, high for half the period from 5 ns
  initial begin
    #(PERIOD);
    repeat (CYCLES) begin
      clk = 1;
      #(PERIOD / 2) clk = 0;
      #(PERIOD / 2);
    end
  end

  // inputs change 0.5 ns after each rising edge, for the next cycle
  initial begin
    if (!$value$plusargs("vdd=%f", vdd))
      $fatal(1, "read_bench: no +vdd=VOLTS");
    vref = vdd - 0.2;
    a = 4'd15;
    for (int cycle = 0; cycle < CYCLES; cycle++) begin
      cs = select[cycle];
      we = write[cycle];
      d = data[cycle];
      #(PERIOD);
      if (cycle == 0)
        #(INPUT_DELAY);
    end
  end

  // time Q15 in the read of 0 and in the read of 1
  realtime q_change = -1;
  always @(q[15]) q_change = $realtime;

  int unknown_bits = 0, read_errors = 0;
  task automatic check_read(int cycle, string name);
    realtime edge_at;
    edge_at = PERIOD * (cycle + 1);
    #(edge_at + PERIOD - 0.05 - $realtime);
    for (int bit_index = 0; bit_index < 16; bit_index++) begin
      if (q[bit_index] !== 1'b0 && q[bit_index] !== 1'b1)
        unknown_bits += 1;
      else if (q[bit_index] !== data[cycle][bit_index])
        read_errors += 1;
    end
    if (name != "" && q_change > edge_at && q_change < edge_at + PERIOD)
      $display("%s = %.4f", name, q_change - edge_at);
  endtask

  initial begin
    check_read(2, "");
    check_read(4, "model_access_fall_ns");
    check_read(6, "model_access_rise_ns");
    $display("unknown_bits = %0d", unknown_bits);
    $display("read_errors = %0d", read_errors);
    $finish;
  end
endmodule
