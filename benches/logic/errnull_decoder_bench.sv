// errnull decoder bench

`timescale 1ns/1ps

module errnull_decoder_bench;

    localparam real HALF_PERIOD = 500.0;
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

    // reference model
    logic [7:0] model_frame = 8'h00;
    logic [3:0] model_outputs = 4'b0000;

    int checks = 0;
    int failures = 0;
    string scenario = "power-up";

    // Return {TM_OFFSET, TM_SHORT, TM_ATEST, TM_BIAS} for a two-bit code
    function automatic logic [3:0] mode_outputs(input logic [1:0] code);
        case (code)
            2'b01:   return 4'b1110;
            2'b10:   return 4'b0110;
            2'b11:   return 4'b0001;
            default: return 4'b0000;
        endcase
    endfunction

    // Return the outputs that loading a frame selects
    function automatic logic [3:0] load_outputs(input logic [7:0] frame);
        if (frame[7:2] == KEY)
            return mode_outputs(frame[1:0]);
        return 4'b0000;
    endfunction

    // Compare the outputs with an expectation
    task automatic expect_outputs(input logic [3:0] expected, input string what);
        logic [3:0] seen;
        seen = {TM_OFFSET, TM_SHORT, TM_ATEST, TM_BIAS};
        checks++;
        if (seen !== expected) begin
            failures++;
            $display("FAIL %s, %s: TM_OFFSET TM_SHORT TM_ATEST TM_BIAS = %b, expected %b at %0t",
                     scenario, what, seen, expected, $time);
        end
    endtask

    // Compare the outputs with the model
    task automatic check(input string what);
        expect_outputs(model_outputs, what);
    endtask

    // Give one rising and one falling TCK edge, inputs set beforehand
    task automatic clock_edge();
        #(HALF_PERIOD);
        TCK = 1'b1;
        if (RST_N) begin
            if (TLD)
                model_outputs = load_outputs(model_frame);
            else
                model_frame = {model_frame[6:0], TDI};
        end
        #(HALF_PERIOD);
        TCK = 1'b0;
        check("after a TCK edge");
    endtask

    // Shift bits MSB first with TLD low
    task automatic shift_bits(input logic [31:0] bits, input int count);
        TLD = 1'b0;
        for (int i = count - 1; i >= 0; i--) begin
            TDI = bits[i];
            clock_edge();
        end
    endtask

    // Load the frame with one TCK edge
    task automatic load();
        TLD = 1'b1;
        TDI = 1'b0;
        clock_edge();
        TLD = 1'b0;
    endtask

    // Shift a whole frame and load it
    task automatic send_frame(input logic [7:0] frame);
        shift_bits(frame, 8);
        load();
    endtask

    // Pulse RST_N low between TCK edges
    task automatic pulse_reset();
        #(HALF_PERIOD / 2);
        RST_N = 1'b0;
        #1;
        model_frame = 8'h00;
        model_outputs = 4'b0000;
        check("while RST_N is low");
        #(HALF_PERIOD / 2);
        RST_N = 1'b1;
        #1;
        check("after RST_N rises");
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);
        $display("logic bench: start");

        // Drive RST_N low at time 0 in the update region, so the flops see it fall from unknown.
        scenario = "power-up";
        RST_N <= 1'b0;
        #1;
        expect_outputs(4'b0000, "RST_N low from time 0");
        for (int i = 7; i >= 0; i--) begin
            TDI = 1'b1;
            TLD = (i == 0);
            clock_edge();
            expect_outputs(4'b0000, "clocked under reset");
        end
        TLD = 1'b0;
        RST_N = 1'b1;
        #(HALF_PERIOD);
        check("after release");

        // every code
        for (int code = 0; code < 4; code++) begin
            scenario = $sformatf("code %02b", code[1:0]);
            $display("logic bench: %s", scenario);
            send_frame({KEY, code[1:0]});
            expect_outputs(mode_outputs(code[1:0]), "loaded");
        end

        // every code after every other code
        scenario = "code pairs";
        $display("logic bench: %s", scenario);
        for (int first = 0; first < 4; first++) begin
            for (int second = 0; second < 4; second++) begin
                send_frame({KEY, first[1:0]});
                expect_outputs(mode_outputs(first[1:0]), "first code");
                send_frame({KEY, second[1:0]});
                expect_outputs(mode_outputs(second[1:0]), "second code");
            end
        end

        // each key bit wrong once, from a test mode
        for (int bit_index = 0; bit_index < 6; bit_index++) begin
            for (int code = 1; code < 4; code++) begin
                scenario = $sformatf("key bit %0d wrong, code %02b", bit_index + 2, code[1:0]);
                send_frame({KEY, 2'b11 ^ code[1:0]});
                send_frame({KEY ^ (6'b1 << bit_index), code[1:0]});
                expect_outputs(4'b0000, "wrong key loads normal mode");
            end
        end
        $display("logic bench: wrong keys done");

        // short frames
        scenario = "short frame after reset";
        $display("logic bench: short and long frames");
        pulse_reset();
        shift_bits({KEY, 2'b01} >> 1, 7);
        load();
        expect_outputs(4'b0000, "seven bits after reset");
        scenario = "short frame after a frame";
        send_frame({KEY, 2'b11});
        shift_bits({KEY, 2'b01}, 5);
        load();
        check("five bits after a frame");
        scenario = "one bit short of offset";
        send_frame({KEY, 2'b10});
        shift_bits({KEY, 2'b01} >> 1, 7);
        load();
        expect_outputs(4'b0000, "frame one bit short");

        // long frames, the last eight bits count
        scenario = "long frame ending in a frame";
        shift_bits(32'hA5, 8);
        send_frame({KEY, 2'b01});
        expect_outputs(4'b1110, "sixteen bits ending in offset");
        scenario = "long frame starting with a frame";
        shift_bits({KEY, 2'b10, 3'b010}, 11);
        load();
        check("eleven bits starting with CMRR");
        scenario = "long frame of ones";
        send_frame({KEY, 2'b11});
        shift_bits(32'hFFFF, 16);
        load();
        expect_outputs(4'b0000, "sixteen ones");

        // TLD high over several TCK edges, TDI moving
        scenario = "TLD held high";
        $display("logic bench: %s", scenario);
        shift_bits({KEY, 2'b10}, 8);
        TLD = 1'b1;
        for (int i = 0; i < 6; i++) begin
            TDI = i[0];
            clock_edge();
            expect_outputs(4'b0110, "loading again");
        end
        TLD = 1'b0;
        shift_bits({KEY, 2'b01} >> 2, 6);
        load();
        check("six bits after a long load");

        // TLD dropped before the loading edge
        scenario = "TLD dropped early";
        $display("logic bench: %s", scenario);
        send_frame({KEY, 2'b11});
        shift_bits({KEY, 2'b01}, 8);
        TDI = 1'b0;
        #(HALF_PERIOD / 2);
        TLD = 1'b1;
        #(HALF_PERIOD / 4);
        TLD = 1'b0;
        clock_edge();
        expect_outputs(4'b0001, "no load without TLD at the edge");
        load();
        check("frame shifted by the edge");

        // TCK pulses with TLD low keep the outputs
        scenario = "TCK with TLD low";
        $display("logic bench: %s", scenario);
        send_frame({KEY, 2'b01});
        for (int i = 0; i < 20; i++) begin
            TDI = i[1];
            TLD = 1'b0;
            clock_edge();
            expect_outputs(4'b1110, "outputs hold while shifting");
        end

        // reset in the middle of a frame
        scenario = "reset mid-frame";
        $display("logic bench: %s", scenario);
        send_frame({KEY, 2'b11});
        shift_bits({KEY, 2'b01} >> 4, 4);
        pulse_reset();
        expect_outputs(4'b0000, "RST_N clears a test mode at once");
        shift_bits({KEY, 2'b01}, 4);
        load();
        expect_outputs(4'b0000, "half a frame after reset");
        send_frame({KEY, 2'b01});
        expect_outputs(4'b1110, "whole frame after reset");

        // reset with TLD high and a valid frame waiting
        scenario = "reset during a load";
        shift_bits({KEY, 2'b10}, 8);
        TLD = 1'b1;
        pulse_reset();
        clock_edge();
        TLD = 1'b0;
        expect_outputs(4'b0000, "frame cleared before the load");

        $display("RESULT checks %0d failures %0d", checks, failures);
        $finish;
    end

endmodule
