// errnull decoder reset test

`timescale 1ns/1ps

module errnull_decoder_reset;

    localparam real HALF_PERIOD = 500.0;
    localparam real SAMPLE_STEP = 10.0;
    localparam logic [5:0] KEY = 6'b100101;

    logic TCK = 1'b0;
    logic TDI = 1'b0;
    logic TLD = 1'b0;
    logic RST_N;
    logic TM_OFFSET;
    logic TM_SHORT;
    logic TM_ATEST;
    logic TM_BIAS;

    errnull_decoder dut (
        .TCK(TCK), .TDI(TDI), .TLD(TLD), .RST_N(RST_N),
        .TM_OFFSET(TM_OFFSET), .TM_SHORT(TM_SHORT), .TM_ATEST(TM_ATEST), .TM_BIAS(TM_BIAS)
    );

    int samples = 0;
    int unknowns = 0;
    bit sampling = 1'b0;
    int seed = 7;

    // Count unknown or floating outputs at one sample
    task automatic sample(input string when);
        logic [3:0] seen;
        seen = {TM_OFFSET, TM_SHORT, TM_ATEST, TM_BIAS};
        samples++;
        for (int i = 0; i < 4; i++) begin
            if (seen[i] === 1'bx || seen[i] === 1'bz) begin
                unknowns++;
                $display("UNKNOWN %s: TM_OFFSET TM_SHORT TM_ATEST TM_BIAS = %b at %0t", when, seen, $realtime);
                break;
            end
        end
    endtask

    // sample on a fixed step
    always begin
        #(SAMPLE_STEP);
        if (sampling)
            sample("step");
    end

    // sample on every output change
    always @(TM_OFFSET or TM_SHORT or TM_ATEST or TM_BIAS) begin
        if (sampling)
            sample("change");
    end

    // Give one TCK period with the inputs set beforehand
    task automatic clock_period();
        #(HALF_PERIOD);
        TCK = 1'b1;
        #(HALF_PERIOD);
        TCK = 1'b0;
    endtask

    // Shift a frame and load it
    task automatic send_frame(input logic [7:0] frame);
        TLD = 1'b0;
        for (int i = 7; i >= 0; i--) begin
            TDI = frame[i];
            clock_period();
        end
        TLD = 1'b1;
        clock_period();
        TLD = 1'b0;
    endtask

    // Clock random bits and loads
    task automatic send_junk(input int count);
        for (int i = 0; i < count; i++) begin
            TDI = $urandom(seed) % 2;
            TLD = ($urandom(seed) % 4) == 0;
            seed++;
            clock_period();
        end
        TLD = 1'b0;
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);
        $display("reset test: RST_N low from time 0");

        // Drive RST_N low at time 0 in the update region, so the flops see it fall from unknown.
        RST_N <= 1'b0;
        #1;
        sampling = 1'b1;
        sample("after the first reset");

        // junk and valid frames while RST_N is low
        $display("reset test: clocking frames and junk under reset");
        send_frame({KEY, 2'b01});
        send_junk(24);
        send_frame({KEY, 2'b11});

        // release between edges
        #(HALF_PERIOD / 2);
        RST_N = 1'b1;
        $display("reset test: RST_N released at %0t", $realtime);
        send_junk(32);
        for (int code = 0; code < 4; code++)
            send_frame({KEY, code[1:0]});

        // second reset from a test mode
        send_frame({KEY, 2'b01});
        #(HALF_PERIOD / 2);
        RST_N = 1'b0;
        send_junk(8);
        RST_N = 1'b1;
        send_junk(16);
        send_frame({KEY, 2'b10});

        $display("RESULT samples %0d unknowns %0d", samples, unknowns);
        $finish;
    end

endmodule
