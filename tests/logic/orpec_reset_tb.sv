// Reset test of orpec_trim around orpec_model (Icarus, -g2012)

`timescale 1ns / 1ps

module orpec_reset_tb;

    // 32.768 kHz clock
    localparam real HALF = 15258.789;
    localparam real VCM = 0.38;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       cmp;
    logic       run, settle, rst_out, strobe, done;
    logic [4:0] code;
    real        vinp = VCM;
    real        vinn = VCM;
    real        vcm = VCM;
    real        out;

    orpec_trim trim (.*);
    orpec_model model (.*);

    always #(HALF) clk = ~clk;

    // run, settle, rst_out, strobe, code, done
    localparam int OUTPUTS = 6;
    bit            armed = 1'b0;
    bit [OUTPUTS-1:0] unknown = '0;
    int            edges = 0;

    function automatic string output_name(input int index);
        case (index)
            5: return "run";
            4: return "settle";
            3: return "rst_out";
            2: return "strobe";
            1: return "code";
            default: return "done";
        endcase
    endfunction

    // Icarus 13 reads $isunknown of any concatenation as 1, so each output goes on its own.
    task automatic sample(input string when);
        bit [OUTPUTS-1:0] now;

        if (!armed)
            return;
        now = {$isunknown(run), $isunknown(settle), $isunknown(rst_out), $isunknown(strobe),
               $isunknown(code), $isunknown(done)};
        for (int i = 0; i < OUTPUTS; i++)
            if (now[i] && !unknown[i])
                $display("FAIL at %0.3f us (%s): %s is unknown", $realtime / 1000.0, when,
                         output_name(i));
        unknown |= now;
    endtask

    // Every change of an output, every clock edge and the end of every reset assertion
    always @(run, settle, rst_out, strobe, code, done)
        sample("output change");

    always @(posedge clk) begin
        if (rst_n === 1'b1)
            edges++;
        #0.001;
        sample("rising edge");
    end

    always @(negedge clk) begin
        #0.001;
        sample("falling edge");
    end

    // Assert reset at a point, hold it two cycles, release it a quarter period before a rising edge
    task automatic reset_at(input int edge_number, input real after_ns, input real width_ns,
                            input string what);
        wait (edges == edge_number);
        #(after_ns);
        rst_n = 1'b0;
        #0.001;
        sample(what);
        if (width_ns > 0.0) begin
            #(width_ns);
        end else begin
            repeat (2) @(posedge clk);
            #(HALF * 1.5);
        end
        sample({what, ", end of reset"});
        edges = 0;
        rst_n = 1'b1;
    endtask

    initial begin
        int count;

        // Power-up: rst_n unknown until it is asserted at 1 ns
        #1;
        rst_n = 1'b0;
        #0.001;
        armed = 1'b1;
        sample("power-up reset");
        repeat (2) @(posedge clk);
        #(HALF * 1.5);
        edges = 0;
        rst_n = 1'b1;

        // Mid-search, around the second strobe and its decision, and after the search
        reset_at(6, HALF / 2.0, 0.0, "reset in bit 3");
        reset_at(8, HALF, 0.0, "reset with the strobe's rise");
        reset_at(8, HALF - 1.0, 0.0, "reset 1 ns before the strobe");
        reset_at(8, HALF + 1.0, 0.0, "reset 1 ns after the strobe");
        reset_at(9, 0.0, 0.0, "reset with the edge that registers the decision");
        reset_at(9, 1.0, 0.0, "reset 1 ns after that edge");
        reset_at(12, HALF + HALF / 2.0, 10.0, "10 ns reset pulse during a strobe");
        reset_at(21, HALF / 2.0, 0.0, "reset in the settle cycle");
        reset_at(25, HALF / 2.0, 0.0, "reset in normal mode");

        // A whole search to the end
        wait (edges == 30);
        #1;
        sample("after the last search");

        count = 0;
        for (int i = 0; i < OUTPUTS; i++)
            count += unknown[i];
        $display("reset_unknown_outputs = %0d", count);
        $finish;
    end

endmodule
