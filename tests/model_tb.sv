// Write, read and hold on the model, for tests/test_model.py
`timescale 1ns/1ps

module model_tb;
  localparam real PERIOD = 5.0;
  localparam logic [15:0] WORD = 16'ha5c3;
  localparam logic [3:0] ADDRESS = 4'd5;

  logic clk = 0, cs = 0, we = 0;
  logic [3:0] a = 0;
  logic [15:0] d = 0;
  wire [15:0] q;
  real vdd = 1.2, vref = 1.0, vss = 0.0;
  real input_delay = 0.5;

  nerve_store_words dut (
    .CLK(clk), .CS(cs), .WE(we), .A(a), .D(d), .VREF(vref), .Q(q),
    .VDD(vdd), .VSS(vss));

  // clock from 5 ns, four cycles
  initial begin
    #(PERIOD);
    repeat (4) begin
      clk = 1;
      #(PERIOD / 2) clk = 0;
      #(PERIOD / 2);
    end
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

  // report every Q change after the read's edge, then Q before each edge
  for (genvar bit_index = 0; bit_index < 16; bit_index++) begin : watch
    always @(q[bit_index])
      if ($realtime > 15.0)
        $display("change %0d %.4f %b", bit_index, $realtime - 15.0, q[bit_index]);
  end

  initial begin
    #19.95 $display("read %b", q);
    $display("word %b", dut.macro.mem[ADDRESS]);
    $display("leakage %g", dut.macro.leakage_current_a);
    #5 $display("held %b", q);
    $finish;
  end
endmodule
