// March C- controller for nerve_store

module march_c (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,

    // macro
    output logic        cs,
    output logic        we,
    output logic [3:0]  addr,
    output logic [15:0] data,
    input  logic [15:0] q,

    // result
    output logic        busy,
    output logic        done,
    output logic        fail,
    output logic [3:0]  fail_addr,
    output logic [2:0]  fail_element,
    output logic        fail_background,
    output logic [15:0] fail_bits
);

    // elements: up w0; up r0,w1; up r1,w0; down r0,w1; down r1,w0; down r0
    localparam logic [2:0] FIRST_DOWN = 3'd3;
    localparam logic [2:0] LAST_ELEMENT = 3'd5;

    // Background 1 is the checkerboard of the macro's benches: bit b of row r
    // holds (r + b) mod 2 for a 0, and its inverse for a 1.
    function automatic logic [15:0] pattern(input logic checkerboard, input logic [3:0] row,
                                            input logic value);
        logic [15:0] word;
        word = checkerboard ? (row[0] ? 16'h5555 : 16'hAAAA) : 16'h0000;
        pattern = value ? ~word : word;
    endfunction

    // sequencer state
    logic       running;
    logic       background;
    logic [2:0] element;
    logic [3:0] address;
    logic       second;

    // operation of the current step
    logic       single, down, write, value, element_end, run_end;
    logic [3:0] end_address;

    always_comb begin
        single = element == 3'd0 || element == LAST_ELEMENT;
        down = element >= FIRST_DOWN;
        write = element == 3'd0 || second;
        value = write ? (element == 3'd1 || element == 3'd3) : (element == 3'd2 || element == 3'd4);
        end_address = down ? 4'd0 : 4'd15;
        element_end = (single || second) && address == end_address;
        run_end = element_end && element == LAST_ELEMENT && background;
    end

    // step through the elements
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            running <= 1'b0;
            background <= 1'b0;
            element <= 3'd0;
            address <= 4'd0;
            second <= 1'b0;
        end else if (!running) begin
            if (start && !busy) begin
                running <= 1'b1;
                background <= 1'b0;
                element <= 3'd0;
                address <= 4'd0;
                second <= 1'b0;
            end
        end else if (!single && !second) begin
            second <= 1'b1;
        end else begin
            second <= 1'b0;
            if (!element_end) begin
                address <= down ? address - 4'd1 : address + 4'd1;
            end else if (element != LAST_ELEMENT) begin
                element <= element + 3'd1;
                address <= element + 3'd1 >= FIRST_DOWN ? 4'd15 : 4'd0;
            end else if (!background) begin
                background <= 1'b1;
                element <= 3'd0;
                address <= 4'd0;
            end else begin
                running <= 1'b0;
            end
        end
    end

    // The macro closes its input latches on the rising edge of clk, so its
    // inputs are launched on the falling edge. They settle half a cycle
    // (2.5 ns at 200 MHz) before its edge against a setup of 0.2 ns, and
    // change half a cycle after it against a hold of 0.1 ns.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cs <= 1'b0;
            we <= 1'b0;
            addr <= 4'd0;
            data <= 16'h0000;
        end else begin
            cs <= running;
            we <= running && write;
            addr <= address;
            data <= pattern(background, address, value);
        end
    end

    // The q of a read is registered at the edge after the one that latched
    // the read, and compared a cycle later. It is valid 2.3 ns after its own
    // edge at ss and holds until the next read opens the output latches, at
    // least 0.9 ns after the edge that registers it.
    logic       issued_valid, issued_last, issued_background, issued_value;
    logic [2:0] issued_element;
    logic [3:0] issued_address;
    logic       check_valid, check_last, check_background, check_value;
    logic [2:0] check_element;
    logic [3:0] check_address;
    logic [15:0] q_sample;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            issued_valid <= 1'b0;
            issued_last <= 1'b0;
            issued_background <= 1'b0;
            issued_value <= 1'b0;
            issued_element <= 3'd0;
            issued_address <= 4'd0;
            check_valid <= 1'b0;
            check_last <= 1'b0;
            check_background <= 1'b0;
            check_value <= 1'b0;
            check_element <= 3'd0;
            check_address <= 4'd0;
            q_sample <= 16'h0000;
        end else begin
            issued_valid <= running && !write;
            issued_last <= running && run_end;
            issued_background <= background;
            issued_value <= value;
            issued_element <= element;
            issued_address <= address;
            check_valid <= issued_valid;
            check_last <= issued_last;
            check_background <= issued_background;
            check_value <= issued_value;
            check_element <= issued_element;
            check_address <= issued_address;
            q_sample <= q;
        end
    end

    // compare q and keep the first failure
    logic [15:0] mismatch;
    logic        failing;

    // An unknown q makes fail unknown, not clear, so that a bench sees it.
    assign mismatch = q_sample ^ pattern(check_background, check_address, check_value);
    assign failing = check_valid & (|mismatch);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            busy <= 1'b0;
            done <= 1'b0;
            fail <= 1'b0;
            fail_addr <= 4'd0;
            fail_element <= 3'd0;
            fail_background <= 1'b0;
            fail_bits <= 16'h0000;
        end else if (!busy) begin
            if (start) begin
                busy <= 1'b1;
                done <= 1'b0;
                fail <= 1'b0;
                fail_addr <= 4'd0;
                fail_element <= 3'd0;
                fail_background <= 1'b0;
                fail_bits <= 16'h0000;
            end
        end else begin
            fail <= fail | failing;
            if (failing && !fail) begin
                fail_addr <= check_address;
                fail_element <= check_element;
                fail_background <= check_background;
                fail_bits <= mismatch;
            end
            if (check_last) begin
                busy <= 1'b0;
                done <= 1'b1;
            end
        end
    end

endmodule
