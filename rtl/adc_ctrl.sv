// Conversion control and output decode for the pixel ADC, placed in the column periphery.
// A rising hit sets hold and busy at once through a flop clocked by hit itself, and the
// column clock then counts 20 edges after the synchronised hold before it strobes the bit
// latches for one clock. One clock after strobe falls, once the latch outputs have come back
// up their column lines, the decoded code is registered with data_valid, hold is cleared so
// the copier tracks again, and busy stays up for three more clocks while it re-acquires.
// A stage whose own decision came late raises its slow flag; the decode then keeps that
// stage's bit and fills every later bit with its complement.

module adc_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       hit,
    input  logic [4:1] p,
    input  logic [4:1] n,
    input  logic [3:1] s,
    output logic       hold,
    output logic       strobe,
    output logic [3:0] data,
    output logic       data_valid,
    output logic       busy
);

    localparam int StrobeCount = 20;
    localparam int ClearCycles = 3;

    logic       clearing;
    logic       closing;
    logic [1:0] clear_count;
    logic [4:0] count;
    logic       hold_meta;
    logic       hold_sync;
    logic       arm_n;
    logic [3:0] decoded;

    // hold set by the hit edge
    // The flop stays in reset through the clear phase, so a hit while busy is ignored.
    assign arm_n = rst_n & ~clearing;

    always_ff @(posedge hit or negedge arm_n)
        if (!arm_n)
            hold <= 1'b0;
        else
            hold <= 1'b1;

    assign busy = hold | clearing;

    // hold synchroniser
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            hold_meta <= 1'b0;
            hold_sync <= 1'b0;
        end else begin
            hold_meta <= hold;
            hold_sync <= hold_meta;
        end

    // stage flags to code
    // The first slow stage keeps its decision (1 if still undecided) and later bits are its
    // complement. With no slow stage, the first stage with neither flag reads 1 and later ones 0.
    always_comb begin
        logic filled;
        logic fill;
        logic bit_value;
        filled = 1'b0;
        fill   = 1'b0;
        for (int stage = 1; stage <= 4; stage++) begin
            bit_value = p[stage] | ~n[stage];
            decoded[4 - stage] = filled ? fill : bit_value;
            if (!filled && !(p[stage] | n[stage])) begin
                filled = 1'b1;
                fill   = 1'b0;
            end else if (!filled && stage < 4 && s[stage]) begin
                filled = 1'b1;
                fill   = ~bit_value;
            end
        end
    end

    // sequence
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            count       <= '0;
            strobe      <= 1'b0;
            data        <= '0;
            data_valid  <= 1'b0;
            closing     <= 1'b0;
            clearing    <= 1'b0;
            clear_count <= '0;
        end else begin
            strobe     <= 1'b0;
            data_valid <= 1'b0;

            if (clearing) begin
                clear_count <= clear_count + 2'd1;
                if (clear_count == 2'(ClearCycles - 1))
                    clearing <= 1'b0;
            end else if (strobe) begin
                closing     <= 1'b1;
            end else if (closing) begin
                closing     <= 1'b0;
                data        <= decoded;
                data_valid  <= 1'b1;
                clearing    <= 1'b1;
                clear_count <= '0;
                count       <= '0;
            end else if (hold_sync) begin
                count  <= count + 5'd1;
                strobe <= count == 5'(StrobeCount - 1);
            end
        end

endmodule
