// Power-up search on the real-number model, for benches/model.py
`timescale 1ns / 1ps

module model_search;

    localparam real CLOCK_PERIOD_NS = 1.0e9 / 32768.0;
    localparam real NORMAL_READ_NS = 1.0e6;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic run, settle, rst_out, strobe, done, cmp;
    logic [4:0] code;
    real out;
    real vinp = 0.38;
    real vinn = 0.38;
    real vcm = 0.38;

    orpec_trim search (.clk, .rst_n, .cmp, .run, .settle, .rst_out, .strobe, .code, .done);
    orpec_model channel (.vinp, .vinn, .vcm, .run, .settle, .rst_out, .strobe, .code, .out, .cmp);

    // clock as in the transistor bench: first rising edge at two periods
    initial begin
        #(2.0 * CLOCK_PERIOD_NS);
        forever begin
            clk = 1'b1;
            #(CLOCK_PERIOD_NS / 2);
            clk = 1'b0;
            #(CLOCK_PERIOD_NS / 2);
        end
    end

    // A reset edge after time 0, since an initial value fires no negedge
    initial begin
        #1 rst_n = 1'b0;
        #(1.75 * CLOCK_PERIOD_NS - 1);
        rst_n = 1'b1;
        wait (done === 1'b1);

        // output error in normal mode, with the electrodes still
        #(NORMAL_READ_NS);
        if (^code === 1'bx)
            $fatal(1, "model_search: the code is unknown");
        if (!(run === 1'b1 && settle === 1'b0 && done === 1'b1))
            $fatal(1, "model_search: the channel is not in normal mode");
        $display("model_code = %0d", code);
        $display("model_error_v = %.9e", out - vcm);
        $finish;
    end

    initial begin
        #(40 * CLOCK_PERIOD_NS + NORMAL_READ_NS);
        $fatal(1, "model_search: done never rose");
    end

endmodule
