// Write, read and hold on the model, for tests/test_model.py
`timescale 1ns/1ps

module model_tb;
  localparam real PERIOD = 5.0;
  localparam logic [15:0] WORD = 16'ha5c3;
  localparam logic [3:0] ADDRESS = 4'd5;
  localparam logic [3:0] NEIGHBOUR = 4'd4;
  localparam logic [3:0] OTHER = 4'd3;

  logic clk = 0, cs = 0, we = 0;
  logic [3:0] a = 0;
  logic [15:0] d = 0;
  wire [15:0] q;
  real vdd = 1.2, vref = 1.0, vss = 0.0;
  real input_delay = 0.5, high = PERIOD / 2;
  real cs_again = -1, d_after_read = -1, a_after_write = -1;

  nerve_store_words dut (
    .CLK(clk), .CS(cs), .WE(we), .A(a), .D(d), .VREF(vref), .Q(q),
    .VDD(vdd), .VSS(vss));

  // clock from 5 ns, four cycles, high for +high=NS
  initial begin
    void'($value$plusargs("high=%f", high));
    #(PERIOD);
    repeat (4) begin
      clk = 1;
      #(high) clk = 0;
      #(PERIOD - high);
    end
  end

  // every word but the one written holds its own index in both bytes
  initial begin
    #1;
    for (int word_index = 0; word_index < 16; word_index++)
      dut.macro.mem[word_index] = {2{4'h0, 4'(word_index)}};
  end

  // no access at 5 ns, write at 10 ns, read at 15 ns, no access at 20 ns
  initial begin
    void'($value$plusargs("vdd=%f", vdd));
    void'($value$plusargs("vref=%f", vref));
    void'($value$plusargs("input_delay=%f", input_delay));
    #(PERIOD + 0.5);
    cs = 1;
    we = 1;
    a = ADDRESS;
    d = WORD;
    #(PERIOD - 0.5 + input_delay);
    we = 0;
    d = 0;
    #(PERIOD);
    cs = 0;
  end

  // late moves: A after the write's edge, D after the read's, CS after the
  // deselected edge at 20 ns
  initial if ($value$plusargs("a_after_write=%f", a_after_write)) begin
    #(2 * PERIOD + a_after_write) a = NEIGHBOUR;
  end
  initial if ($value$plusargs("d_after_read=%f", d_after_read)) begin
    #(3 * PERIOD + d_after_read) d = 16'hffff;
  end
  initial if ($value$plusargs("cs_again=%f", cs_again)) begin
    #(4 * PERIOD + cs_again) cs = 1;
  end

  // report every Q change after the read's edge, then Q before each edge
  for (genvar bit_index = 0; bit_index < 16; bit_index++) begin : watch
    always @(q[bit_index])
      if ($realtime > 15.0)
        $display("change %0d %.4f %b", bit_index, $realtime - 15.0, q[bit_index]);
  end

  initial begin
    #19.95 $display("read %b", q);
    $display("word %b", dut.macro.mem[ADDRESS]);
    $display("neighbour %b", dut.macro.mem[NEIGHBOUR]);
    $display("other %b", dut.macro.mem[OTHER]);
    $display("leakage %g", dut.macro.leakage_current_a);
    #5 $display("held %b", q);
    $finish;
  end
endmodule
