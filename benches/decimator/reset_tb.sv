// Decimator reset testbench

`timescale 1ns / 1ps

module reset_tb;

    localparam int HALF_NS = 195;
    localparam int SAMPLES = 4 * 128 + 16;

    logic        clk;
    logic        rst_n;
    logic        bit_in;
    logic [21:0] data;
    logic        valid;

    int unsigned state = 32'h2545f491;
    int          unknown = 0;

    decimator dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .bit_in (bit_in),
        .data   (data),
        .valid  (valid)
    );

    function automatic logic next_bit();
        state ^= state << 13;
        state ^= state >> 17;
        state ^= state << 5;
        return state[31];
    endfunction

    task automatic cycle();
        #HALF_NS clk = 1'b1;
        #HALF_NS clk = 1'b0;
    endtask

    task automatic count_unknown();
        for (int index = 0; index < 22; index++)
            if (data[index] !== 1'b0 && data[index] !== 1'b1)
                unknown++;
        if (valid !== 1'b0 && valid !== 1'b1)
            unknown++;
    endtask

    initial begin
        // clock unknown inputs into every register
        clk = 1'b0;
        rst_n = 1'bx;
        bit_in = 1'bx;
        repeat (300) cycle();

        // then random bits, with reset still unknown
        repeat (300) begin
            bit_in = next_bit();
            cycle();
        end

        // pulse reset with the clock stopped, so that only an asynchronous clear can act
        #HALF_NS rst_n = 1'b0;
        #HALF_NS bit_in = next_bit();
        #HALF_NS rst_n = 1'b1;
        #HALF_NS;
        $display("reset_tb: reset pulsed with the clock stopped");

        // count unknown output bits at release and after every cycle
        count_unknown();
        repeat (SAMPLES) begin
            cycle();
            count_unknown();
            bit_in = next_bit();
        end

        $display("reset_tb: sampled 23 output bits at release and after %0d cycles", SAMPLES);
        $display("reset_tb: unknown %0d", unknown);
        $finish;
    end

endmodule
