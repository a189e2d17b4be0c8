// Self-checking testbench of orpec_trim (Icarus, -g2012)

`timescale 1ns / 1ps

module orpec_trim_tb;

    // 32.768 kHz clock
    localparam real HALF = 15258.789;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       cmp = 1'b0;
    logic       run, settle, rst_out, strobe, done;
    logic [4:0] code;

    orpec_trim dut (.*);

    int         passed = 0;
    int         failed = 0;
    int         strobes = 0;
    int         active_bit = 4;
    logic [4:0] pattern = '0;
    logic [4:0] seen;

    always #(HALF) clk = ~clk;

    task automatic check(input bit ok, input string what);
        if (ok) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL at %0t ns: %s", $time, what);
        end
    endtask

    task automatic check_reset(input string when);
        check({run, settle, rst_out, strobe, code, done} === 10'b0,
              $sformatf("outputs %b %b %b %b %b %b in reset (%s)",
                        run, settle, rst_out, strobe, code, done, when));
    endtask

    // Comparator model
    // The sign of the bit under test is driven only from the strobe's rise until shortly after
    // it falls, and its inverse at every other time, so a decision registered on any other
    // edge lands on the wrong value.
    always @(posedge strobe) begin
        strobes++;
        check(clk === 1'b0, "strobe rose while clk was high");
        cmp = pattern[active_bit];
    end

    always @(negedge strobe) begin
        if (rst_n === 1'b1)
            check(clk === 1'b1, "strobe fell while clk was low");
        #5;
        cmp = ~pattern[active_bit];
    end

    // One whole search
    task automatic search(input logic [4:0] target);
        logic [4:0] expected;
        int         position;

        pattern = target;
        active_bit = 4;
        cmp = ~target[4];
        strobes = 0;
        seen = 'x;

        // Reset, asserted away from any clock edge
        @(posedge clk);
        #(HALF / 2);
        rst_n = 1'b0;
        #1;
        check_reset("asserted");
        repeat (2) begin
            @(posedge clk);
            #1;
            check_reset("rising edge");
            @(negedge clk);
            #1;
            check_reset("falling edge");
        end
        #(HALF / 2);
        rst_n = 1'b1;

        for (int n = 1; n <= 26; n++) begin
            @(posedge clk);
            #1;

            // Bit under test and expected code
            if (n <= 20) begin
                active_bit = 4 - (n - 1) / 4;
                position = (n - 1) % 4 + 1;
                expected = (pattern >> (active_bit + 1)) << (active_bit + 1);
                expected[active_bit] = 1'b1;
            end else begin
                position = 0;
                expected = pattern;
            end

            check(code === expected, $sformatf("edge %0d: code %b, expected %b", n, code, expected));
            check(rst_out === (position == 1), $sformatf("edge %0d: rst_out %b", n, rst_out));
            check(run === (n >= 21), $sformatf("edge %0d: run %b", n, run));
            check(settle === (n == 21), $sformatf("edge %0d: settle %b", n, settle));
            check(done === (n >= 22), $sformatf("edge %0d: done %b", n, done));
            check(strobe === 1'b0, $sformatf("edge %0d: strobe high after rising edge", n));

            // Each bit must equal cmp at its own strobe
            if (n >= 5 && n % 4 == 1)
                check(code[active_bit + 1] === seen[active_bit + 1],
                      $sformatf("edge %0d: bit %0d is %b, cmp at its strobe was %b",
                                n, active_bit + 1, code[active_bit + 1], seen[active_bit + 1]));
            if (n == 21)
                check(code[0] === seen[0],
                      $sformatf("edge 21: bit 0 is %b, cmp at its strobe was %b", code[0], seen[0]));

            // Nothing moves after the search, whatever cmp does
            if (n > 21)
                cmp = ~cmp;

            @(negedge clk);
            #1;
            check(strobe === (position == 4),
                  $sformatf("cycle after edge %0d: strobe %b on falling edge", n, strobe));
            if (strobe === 1'b1)
                seen[active_bit] = cmp;
        end

        check(strobes == 5, $sformatf("%0d strobes in one search", strobes));
        check(code === target, $sformatf("final code %b, pattern %b", code, target));
    endtask

    initial begin
        // Outputs known from time zero
        rst_n = 1'b0;
        #1;
        check_reset("power-up");

        for (int target = 0; target < 32; target++)
            search(target[4:0]);

        // Reset in the middle of bit 2
        rst_n = 1'b0;
        @(negedge clk);
        rst_n = 1'b1;
        repeat (10) @(posedge clk);
        #(HALF / 2);
        check(code === 5'b11100, $sformatf("code %b before a reset in bit 2", code));
        rst_n = 1'b0;
        #1;
        check_reset("asserted during the search");

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "orpec_trim_tb failed");
        $finish;
    end

endmodule
