// March C- controller outputs under reset and through a whole run

`timescale 1ns/1ps

module march_c_reset_tb;

    localparam real PERIOD = 5.0;
    localparam int RUN_CYCLES = 400;
    localparam int OUTPUT_BITS = 49;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        start = 1'b0;
    logic        cs, we;
    logic [3:0]  addr;
    logic [15:0] data, q;
    logic        busy, done, fail;
    logic [3:0]  fail_addr;
    logic [2:0]  fail_element;
    logic        fail_background;
    logic [15:0] fail_bits;
    real         vdd, vref, vss;

    logic clock_on = 1'b0;
    logic watching = 1'b0;
    logic [OUTPUT_BITS-1:0] outputs, unknown;

    always #(PERIOD / 2) if (clock_on) clk = ~clk;

    march_c controller (
        .clk, .rst_n, .start, .cs, .we, .addr, .data, .q,
        .busy, .done, .fail, .fail_addr, .fail_element, .fail_background, .fail_bits
    );

    nerve_store memory (
        .CLK(clk), .CS(cs), .WE(we),
        .A0(addr[0]), .A1(addr[1]), .A2(addr[2]), .A3(addr[3]),
        .D0(data[0]), .D1(data[1]), .D2(data[2]), .D3(data[3]),
        .D4(data[4]), .D5(data[5]), .D6(data[6]), .D7(data[7]),
        .D8(data[8]), .D9(data[9]), .D10(data[10]), .D11(data[11]),
        .D12(data[12]), .D13(data[13]), .D14(data[14]), .D15(data[15]),
        .VREF(vref),
        .Q0(q[0]), .Q1(q[1]), .Q2(q[2]), .Q3(q[3]),
        .Q4(q[4]), .Q5(q[5]), .Q6(q[6]), .Q7(q[7]),
        .Q8(q[8]), .Q9(q[9]), .Q10(q[10]), .Q11(q[11]),
        .Q12(q[12]), .Q13(q[13]), .Q14(q[14]), .Q15(q[15]),
        .VDD(vdd), .VSS(vss)
    );

    assign outputs = {cs, we, addr, data, busy, done, fail, fail_addr, fail_element,
                      fail_background, fail_bits};

    // mark every output bit that is ever unknown while watched
    always @(outputs or watching)
        if (watching)
            for (int b = 0; b < OUTPUT_BITS; b++)
                if ($isunknown(outputs[b]))
                    unknown[b] = 1'b1;

    initial begin
        int cycles;

        if (!$value$plusargs("vdd=%f", vdd))
            vdd = 1.08;
        vss = 0.0;
        vref = vdd - 0.2;
        unknown = '0;

        // Assert reset at power-up. The non-blocking assignment lands after
        // every process of the controller waits on it, so it is seen as an edge.
        rst_n <= 1'b0;
        #1;
        watching = 1'b1;
        #1;
        $display("under reset, before any clock edge: %0d output bits unknown", $countones(unknown));

        // release reset and run one March C- pass
        clock_on = 1'b1;
        repeat (2) @(posedge clk);
        @(negedge clk) rst_n = 1'b1;
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        cycles = 0;
        while (done !== 1'b1 && cycles < RUN_CYCLES) begin
            @(posedge clk);
            cycles++;
        end
        repeat (4) @(posedge clk);
        $display("run: done %b fail %b after %0d cycles", done, fail, cycles);
        if (done !== 1'b1)
            $fatal(1, "the run did not finish within %0d cycles", RUN_CYCLES);

        for (int b = 0; b < OUTPUT_BITS; b++)
            if (unknown[b])
                $display("output bit %0d was unknown", b);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
