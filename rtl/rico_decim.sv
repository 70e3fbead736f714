// rico_decim sinc3 decimator

// The pin bit is a SystemVerilog keyword, so it is declared as an escaped name
module rico_decim (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        rdy,
    input  logic        \bit ,
    output logic [21:0] data,
    output logic        valid
);

    localparam int WIDTH = 22;
    localparam logic [WIDTH-1:0] MID_SCALE = WIDTH'(1) << 20;

    logic             rdy_meta, rdy_sync;
    logic [6:0]       phase;
    logic [1:0]       words;
    logic [WIDTH-1:0] integ1, integ2, integ3;
    logic [WIDTH-1:0] integ1_next, integ2_next, integ3_next;
    logic [WIDTH-1:0] comb1_delay, comb2_delay, comb3_delay;
    logic [WIDTH-1:0] comb1, comb2, comb3;
    logic             word_end, settled;

    // Synchronise rdy
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            rdy_meta <= 1'b0;
            rdy_sync <= 1'b0;
        end else begin
            rdy_meta <= rdy;
            rdy_sync <= rdy_meta;
        end

    // Integrate without delay so that a word ends on its own last bit
    assign integ1_next = integ1 + WIDTH'(\bit );
    assign integ2_next = integ2 + integ1_next;
    assign integ3_next = integ3 + integ2_next;

    // Differentiate at the word rate
    assign comb1 = integ3_next - comb1_delay;
    assign comb2 = comb1 - comb2_delay;
    assign comb3 = comb2 - comb3_delay;

    assign word_end = phase == 7'd127;
    assign settled  = words == 2'd2;

    // Run the filter while the loop runs, clear it otherwise
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            phase       <= '0;
            words       <= '0;
            integ1      <= '0;
            integ2      <= '0;
            integ3      <= '0;
            comb1_delay <= '0;
            comb2_delay <= '0;
            comb3_delay <= '0;
            data        <= '0;
            valid       <= 1'b0;
        end else if (!rdy_sync) begin
            phase       <= '0;
            words       <= '0;
            integ1      <= '0;
            integ2      <= '0;
            integ3      <= '0;
            comb1_delay <= '0;
            comb2_delay <= '0;
            comb3_delay <= '0;
            data        <= '0;
            valid       <= 1'b0;
        end else begin
            phase  <= phase + 7'd1;
            integ1 <= integ1_next;
            integ2 <= integ2_next;
            integ3 <= integ3_next;

            if (word_end) begin
                comb1_delay <= integ3_next;
                comb2_delay <= comb1;
                comb3_delay <= comb2;

                // Count the two unsettled words, then publish every word
                if (settled) begin
                    data  <= comb3 - MID_SCALE;
                    valid <= 1'b1;
                end else begin
                    words <= words + 2'd1;
                end
            end
        end

endmodule
