// Self-checking testbench of the search, orpec_trim around orpec_model (Icarus, -g2012)

`timescale 1ns / 1ps

module orpec_search_tb;

    // 32.768 kHz clock
    localparam real HALF = 15258.789;
    localparam real PERIOD = 2.0 * HALF;
    localparam real VCM = 0.38;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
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

    integer seed = 1;
    int     cases = 200;
    int     failures = 0;
    int     failed_cases = 0;
    int     neighbours = 0;
    real    offsets [0:31];
    real    step;
    real    resolution;

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    function automatic real uniform(input real low, input real high);
        logic [31:0] bits;
        bits = $random(seed);
        return low + (high - low) * bits / 4294967296.0;
    endfunction

    // One search on the offset table, from a reset that ends a quarter period before edge 1
    task automatic search(input string name);
        int         best;
        int         run_edge;
        int         done_edge;
        int         failures_before;
        bit         moved;
        bit         accepted;
        real        slack;
        logic [4:0] final_code;

        for (int c = 0; c < 32; c++)
            model.vos[c] = offsets[c];

        @(posedge clk);
        #(HALF / 2.0);
        rst_n = 1'b0;
        repeat (2) @(posedge clk);
        #(HALF * 1.5);
        rst_n = 1'b1;

        run_edge = 0;
        done_edge = 0;
        moved = 1'b0;
        final_code = 'x;
        for (int n = 1; n <= 28; n++) begin
            @(posedge clk);
            #1;
            if (run === 1'b1 && run_edge == 0) begin
                run_edge = n;
                final_code = code;
            end
            if (done === 1'b1 && done_edge == 0)
                done_edge = n;
            if (run_edge != 0 && code !== final_code)
                moved = 1'b1;
        end

        // Best code, and a neighbour whose offset is within the search's resolution of it
        best = 0;
        for (int c = 1; c < 32; c++)
            if (magnitude(offsets[c]) < magnitude(offsets[best]))
                best = c;
        accepted = final_code === best[4:0];
        for (int j = best - 1; j <= best + 1; j += 2)
            if (j >= 0 && j < 32 && final_code === j[4:0]) begin
                slack = 2.0 * resolution
                      + magnitude(magnitude(offsets[j] - offsets[best]) - 2.0 * model.search_shift);
                accepted = magnitude(offsets[j]) - magnitude(offsets[best]) <= slack;
                neighbours += accepted;
            end

        failures_before = failures;
        if (run_edge == 0)
            report(name, "run never rose");
        else if (run_edge - 1 != 20)
            report(name, $sformatf("run rose %0d cycles after edge 1, not 20", run_edge - 1));
        if (done_edge != run_edge + 1)
            report(name, $sformatf("done rose at edge %0d, run at edge %0d", done_edge, run_edge));
        if (!accepted)
            report(name, $sformatf("final code %0d (%.3f mV), best %0d (%.3f mV)", final_code,
                                   $isunknown(final_code) ? 0.0 : 1.0e3 * offsets[final_code],
                                   best, 1.0e3 * offsets[best]));
        if (moved)
            report(name, "code moved after run rose");
        if (failures != failures_before)
            failed_cases++;
    endtask

    task automatic report(input string name, input string what);
        failures++;
        if (failures <= 20)
            $display("FAIL %s: %s", name, what);
    endtask

    initial begin
        real    first_offset;
        integer first_seed;

        if ($test$plusargs("seed=") && !$value$plusargs("seed=%d", seed))
            $fatal(1, "+seed needs a number");
        if ($test$plusargs("cases=") && !$value$plusargs("cases=%d", cases))
            $fatal(1, "+cases needs a number");

        first_seed = seed;

        // The model has read its parameter file at time 0
        #1;
        step = (model.vos[0] - model.vos[31]) / 31.0;
        if (step <= 0.0)
            $fatal(1, "the parameter file's offset does not fall with the code");

        // The latch decides sign(out - vcm - latch_offset) after 2.5 cycles of integration
        // from edge 2 to the strobe, so its offset moves every decision by this much at the input.
        resolution = magnitude(model.latch_offset / (model.rate * 2.5 * PERIOD * 1.0e-9));

        // Each code in turn the one at zero offset
        for (int k = 0; k < 32; k++) begin
            for (int c = 0; c < 32; c++)
                offsets[c] = (k - c) * step;
            search($sformatf("best code %0d", k));
        end

        // Random offset and non-linearity of a quarter step
        for (int n = 0; n < cases; n++) begin
            first_offset = uniform(-1.5, 32.5) * step;
            for (int c = 0; c < 32; c++)
                offsets[c] = first_offset - c * step + uniform(-0.25, 0.25) * step;
            search($sformatf("random case %0d", n));
        end

        $display("%0d cases with seed %0d, step %.3f mV, latch resolution %.3f mV", 32 + cases,
                 first_seed, 1.0e3 * step, 1.0e3 * resolution);
        $display("%0d cases failed, %0d ended on a neighbour of the best code", failed_cases, neighbours);
        $display("bench_failures = %0d", failures);
        $finish;
    end

endmodule
