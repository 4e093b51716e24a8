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

    nerve_store_words memory (
        .CLK(clk), .CS(cs), .WE(we), .A(addr), .D(data), .VREF(vref), .Q(q),
        .VDD(vdd), .VSS(vss));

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

        // start a pass and reset it in the middle, between clock edges
        clock_on = 1'b1;
        repeat (2) @(posedge clk);
        @(negedge clk) rst_n = 1'b1;
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        repeat (150) @(posedge clk);
        #1 rst_n = 1'b0;
        #1;
        if ({cs, we, busy, done, fail} !== 5'b0 || addr !== 4'd0 || data !== 16'h0000)
            $display("ERROR: outputs not at their reset values after a reset in the pass: cs %b we %b busy %b done %b fail %b addr %h data %h",
                     cs, we, busy, done, fail, addr, data);
        else
            $display("reset in the pass: outputs at their reset values");

        // release reset and run one whole March C- pass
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
