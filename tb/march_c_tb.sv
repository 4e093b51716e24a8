// March C- controller against the nerve_store model, with injected faults

`timescale 1ns/1ps

// Address decoder faults sit between the controller and the macro. A lost
// address holds CS low, so its writes are dropped and its reads leave Q as the
// read before left it.
module address_faults (
    input  logic        alias_on,
    input  logic [3:0]  alias_from,
    input  logic [3:0]  alias_to,
    input  logic        lost_on,
    input  logic [3:0]  lost_addr,
    input  logic        cs_in,
    input  logic [3:0]  addr_in,
    output logic        cs_out,
    output logic [3:0]  addr_out
);
    assign addr_out = alias_on && addr_in == alias_from ? alias_to : addr_in;
    assign cs_out = cs_in && !(lost_on && addr_in == lost_addr);
endmodule

module march_c_tb;

    localparam real PERIOD = 5.0;
    localparam int RUN_CYCLES = 400;

    // Done rises on the clock edge after the last read is compared: 320 steps
    // (two backgrounds of 160), one edge to register q, one to compare it and
    // one to raise done.
    localparam int DONE_CYCLES = 323;

    typedef enum {NO_FAULT, STUCK_AT, TRANSITION, COUPLING, ADDRESS_ALIAS, ADDRESS_LOST} fault_kind;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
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

    // fault under test
    fault_kind kind = NO_FAULT;
    int        victim_word, victim_bit, aggressor_word, aggressor_bit;
    logic      victim_value, aggressor_rise;
    logic [3:0] alias_from, alias_to, lost_addr;

    int cases = 0;
    int misses = 0;

    always #(PERIOD / 2) clk = ~clk;

    march_c controller (
        .clk, .rst_n, .start, .cs, .we, .addr, .data, .q,
        .busy, .done, .fail, .fail_addr, .fail_element, .fail_background, .fail_bits
    );

    logic       macro_cs;
    logic [3:0] macro_addr;

    address_faults decoder (
        .alias_on(kind == ADDRESS_ALIAS), .alias_from, .alias_to,
        .lost_on(kind == ADDRESS_LOST), .lost_addr,
        .cs_in(cs), .addr_in(addr), .cs_out(macro_cs), .addr_out(macro_addr)
    );

    nerve_store_words memory (
        .CLK(clk), .CS(macro_cs), .WE(we), .A(macro_addr), .D(data), .VREF(vref), .Q(q),
        .VDD(vdd), .VSS(vss));

    // Array faults act on the model's storage new_word every change of a word.
    // The shadow copy gives the value before the change, for transitions.
    logic [15:0] shadow [0:15];

    for (genvar w = 0; w < 16; w++) begin : watch
        always @(memory.macro.mem[w]) begin
            logic [15:0] old_word, new_word;
            old_word = shadow[w];
            new_word = memory.macro.mem[w];
            if (kind == STUCK_AT && w == victim_word)
                new_word[victim_bit] = victim_value;
            if (kind == TRANSITION && w == victim_word && old_word[victim_bit] === !victim_value
                && new_word[victim_bit] === victim_value)
                new_word[victim_bit] = !victim_value;
            shadow[w] = new_word;
            if (new_word !== memory.macro.mem[w])
                memory.macro.mem[w] = new_word;
            if (kind == COUPLING && w == aggressor_word
                && old_word[aggressor_bit] === !aggressor_rise && new_word[aggressor_bit] === aggressor_rise)
                memory.macro.mem[victim_word][victim_bit] = victim_value;
        end
    end

    // run one March C- pass from an unknown array and judge it
    task automatic run_case(input string name, input fault_kind fault, input int expect_addr,
                            input int expect_element, input int expect_background,
                            input logic [15:0] expect_bits);
        int cycles;
        logic pass;
        string verdict;

        rst_n = 1'b0;
        start = 1'b0;
        kind = fault;
        repeat (2) @(posedge clk);
        for (int w = 0; w < 16; w++) begin
            shadow[w] = 'x;
            memory.macro.mem[w] = 'x;
        end

        @(negedge clk) rst_n = 1'b1;
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        cycles = 0;
        while (done !== 1'b1 && cycles < RUN_CYCLES) begin
            @(posedge clk);
            cycles++;
        end
        #1;

        if (fault == NO_FAULT)
            pass = done === 1'b1 && cycles == DONE_CYCLES && fail === 1'b0;
        else
            pass = done === 1'b1 && cycles == DONE_CYCLES && fail === 1'b1 && fail_addr === 4'(expect_addr)
                && fail_element === 3'(expect_element) && fail_background === 1'(expect_background)
                && fail_bits === expect_bits;
        cases++;
        if (!pass)
            misses++;
        if (fault == NO_FAULT)
            verdict = pass ? "passed" : "failed";
        else if (pass)
            verdict = "detected";
        else
            verdict = "missed";
        if (fault == NO_FAULT)
            $display("case %s: done %b fail %b after %0d cycles: %s", name, done, fail, cycles, verdict);
        else
            $display("case %s: done %b after %0d cycles fail %b address %0d element %0d background %b bits %h, expected address %0d element %0d background %0d bits %h: %s",
                     name, done, cycles, fail, fail_addr, fail_element, fail_background, fail_bits,
                     expect_addr, expect_element, expect_background, expect_bits, verdict);
    endtask

    initial begin
        if (!$value$plusargs("vdd=%f", vdd))
            vdd = 1.08;
        vss = 0.0;
        vref = vdd - 0.2;

        run_case("fault_free", NO_FAULT, 0, 0, 0, 16'h0000);

        // the routed netlist runs the fault-free pass alone
        if ($test$plusargs("fault_free_only")) begin
            $display("cases = %0d", cases);
            $display("misses = %0d", misses);
            $finish;
        end

        // word 6 bit 3 stuck at 0, first read as 1 by up r1,w0
        victim_word = 6; victim_bit = 3; victim_value = 1'b0;
        run_case("stuck_at_0", STUCK_AT, 6, 2, 0, 16'h0008);

        // word 9 bit 12 stuck at 1, first read as 0 by up r0,w1
        victim_word = 9; victim_bit = 12; victim_value = 1'b1;
        run_case("stuck_at_1", STUCK_AT, 9, 1, 0, 16'h1000);

        // word 12 bit 7 can't rise, read by up r1,w0
        victim_word = 12; victim_bit = 7; victim_value = 1'b1;
        run_case("transition_rise", TRANSITION, 12, 2, 0, 16'h0080);

        // word 3 bit 0 can't fall, read by down r0,w1 after the w0 of up r1,w0
        victim_word = 3; victim_bit = 0; victim_value = 1'b0;
        run_case("transition_fall", TRANSITION, 3, 3, 0, 16'h0001);

        // a rise of word 2 bit 5 forces word 10 bit 5 to 0, read by down r1,w0
        aggressor_word = 2; aggressor_bit = 5; aggressor_rise = 1'b1;
        victim_word = 10; victim_bit = 5; victim_value = 1'b0;
        run_case("coupling_rise_0", COUPLING, 10, 4, 0, 16'h0020);

        // a fall of word 13 bit 1 forces word 4 bit 9 to 1, read by down r0,w1
        aggressor_word = 13; aggressor_bit = 1; aggressor_rise = 1'b0;
        victim_word = 4; victim_bit = 9; victim_value = 1'b1;
        run_case("coupling_fall_1", COUPLING, 4, 3, 0, 16'h0200);

        // A fall of word 4 bit 2 forces word 13 bit 2 to 1. Word 4 first falls
        // in up r1,w0, and word 13's own r1,w0 later writes the 1 away. In
        // down r1,w0 word 13 is written 0 before word 4 falls, so only the
        // last element, down r0, reads the fault.
        aggressor_word = 4; aggressor_bit = 2; aggressor_rise = 1'b0;
        victim_word = 13; victim_bit = 2; victim_value = 1'b1;
        run_case("coupling_fall_last", COUPLING, 13, 5, 0, 16'h0004);

        // address 5 reaches word 4, so word 5 is never reached
        alias_from = 4'd5; alias_to = 4'd4;
        run_case("address_alias", ADDRESS_ALIAS, 5, 1, 0, 16'hFFFF);

        // Address 11 reaches no word. On the solid background every read of
        // it returns the value that the read before it expected, so only the
        // checkerboard's alternate rows tell it apart.
        lost_addr = 4'd11;
        run_case("address_lost", ADDRESS_LOST, 11, 1, 1, 16'hFFFF);

        $display("cases = %0d", cases);
        $display("misses = %0d", misses);
        $finish;
    end

endmodule
