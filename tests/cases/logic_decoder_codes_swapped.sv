// decoder case: CMRR and bias codes swapped

module errnull_decoder (
    input  logic TCK,
    input  logic TDI,
    input  logic TLD,
    input  logic RST_N,
    output logic TM_OFFSET,
    output logic TM_SHORT,
    output logic TM_ATEST,
    output logic TM_BIAS
);

    localparam logic [5:0] KEY = 6'b100101;

    logic [7:0] frame;
    logic [1:0] mode;

    // key check
    assign mode = (frame[7:2] == KEY) ? frame[1:0] : 2'b00;

    // shift and load
    always_ff @(posedge TCK or negedge RST_N) begin
        if (!RST_N) begin
            frame     <= '0;
            TM_OFFSET <= 1'b0;
            TM_SHORT  <= 1'b0;
            TM_ATEST  <= 1'b0;
            TM_BIAS   <= 1'b0;
        end else if (TLD) begin
            TM_OFFSET <= (mode == 2'b01);
            TM_SHORT  <= (mode == 2'b01) || (mode == 2'b11);
            TM_ATEST  <= (mode == 2'b01) || (mode == 2'b11);
            TM_BIAS   <= (mode == 2'b10);
        end else begin
            frame <= {frame[6:0], TDI};
        end
    end

endmodule
