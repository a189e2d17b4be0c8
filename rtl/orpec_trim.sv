// orpec_trim trims the OTA offset of the orpecgamp channel at every power-up.
// After reset release it runs a 5-bit successive-approximation search, MSB first, four clock
// cycles a bit: one with the OTA output held at vcm, two and a half of open-loop integration,
// then a latch strobe in the low half of the fourth cycle, registered on the next rising edge.
// We keep a trial bit when cmp is 1, and after the last bit the channel gets one settle cycle
// and stays in normal mode until the next reset.

module orpec_trim (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    output logic       run,
    output logic       settle,
    output logic       rst_out,
    output logic       strobe,
    output logic [4:0] code,
    output logic       done
);

    // Rising edges since reset release, held at 22
    logic [4:0] count;
    logic       decide;

    wire [2:0] slot      = count[4:2];
    wire       bit_start = count[1:0] == 2'd0 && count <= 5'd20;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count   <= '0;
            code    <= '0;
            rst_out <= 1'b0;
            decide  <= 1'b0;
            run     <= 1'b0;
            settle  <= 1'b0;
            done    <= 1'b0;
        end else begin
            if (count != 5'd22)
                count <= count + 5'd1;

            // Decision, then next trial
            if (bit_start && slot != 3'd0)
                code[3'd5 - slot] <= cmp;
            if (bit_start && slot != 3'd5)
                code[3'd4 - slot] <= 1'b1;

            rst_out <= bit_start && slot != 3'd5;
            decide  <= count[1:0] == 2'd3 && count < 5'd20;

            // Settle and normal mode
            run    <= count >= 5'd20;
            settle <= count == 5'd20;
            done   <= count >= 5'd21;
        end
    end

    // The strobe is gated by the low clock phase. decide only changes while clk is high,
    // so the gate cannot glitch, and the strobe ends on the rising edge that registers cmp.
    assign strobe = decide & ~clk;

endmodule
