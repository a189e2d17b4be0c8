// Known-answer testbench of orpec_model (Icarus, -g2012), with tests/cases/model_known.params

`timescale 1ns / 1ps

module orpec_model_tb;

    localparam real PI = 3.14159265358979;
    localparam real VCM = 0.38;
    localparam real LEAKAGE = -2.0e-3;

    real        vinp = VCM;
    real        vinn = VCM;
    real        vcm = VCM;
    logic       run = 1'b0;
    logic       settle = 1'b0;
    logic       rst_out = 1'b1;
    logic       strobe = 1'b0;
    logic [4:0] code = 5'd16;
    real        out;
    logic       cmp;

    orpec_model model (.*);

    int      passed = 0;
    int      failed = 0;
    realtime strobe_rise = -1.0;

    task automatic check(input bit ok, input string what);
        if (ok) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL at %0.3f us: %s", $realtime / 1000.0, what);
        end
    endtask

    task automatic check_near(input real value, input real expected, input real tolerance,
                              input string what);
        check(value >= expected - tolerance && value <= expected + tolerance,
              $sformatf("%s is %g, expected %g within %g", what, value, expected, tolerance));
    endtask

    // Every time below is a multiple of 5 us, so with any step that divides it the model has
    // just updated, and each check waits 1 ps past its instant.
    task automatic wait_until(input real time_us);
        #(time_us * 1000.0 - $realtime);
        #0.001;
    endtask

    // Latch
    always @(posedge strobe)
        strobe_rise = $realtime;

    always @(cmp)
        if ($realtime > 0.0)
            check($realtime == strobe_rise, "cmp changed away from a strobe rising edge");

    task automatic pulse_strobe();
        strobe = 1'b1;
        #1000;
        strobe = 1'b0;
    endtask

    // Sine between vinp and vinn, amplitude as seen by out - vcm - vos - leakage
    task automatic sine(input real frequency, input real amplitude_in, input int periods,
                        input int samples, output real amplitude, output real at_peak);
        real sample_ns;
        real start;
        real phase;
        real level;
        real high;
        real low;

        sample_ns = 1.0e9 / (frequency * samples);
        start = $realtime;
        high = -1.0e9;
        low = 1.0e9;
        at_peak = 0.0;
        for (int n = 0; n <= periods * samples; n++) begin
            phase = 2.0 * PI * n / samples;
            vinp = VCM + 0.5 * amplitude_in * $sin(phase);
            vinn = VCM - 0.5 * amplitude_in * $sin(phase);
            #0.001;
            level = out - VCM - model.vos[code] - LEAKAGE;
            if (n >= (periods - 1) * samples) begin
                if (level > high)
                    high = level;
                if (level < low)
                    low = level;
                if (n % samples == samples / 4)
                    at_peak = level;
            end
            #(start + (n + 1) * sample_ns - $realtime);
        end
        vinp = VCM;
        vinn = VCM;
        amplitude = (high - low) / 2.0;
    endtask

    initial begin
        real amplitude;
        real at_peak;

        // Power-up
        #1;
        check(cmp === 1'b0, "cmp not 0 from time 0");
        check_near(out, VCM, 1.0e-12, "out under rst_out");

        // Settle
        run = 1'b1;
        settle = 1'b1;
        code = 5'd3;
        wait_until(5);
        check_near(out - VCM, 13.0e-3, 1.0e-9, "settle out - vcm at code 3");
        code = 5'd20;
        wait_until(10);
        check_near(out - VCM, -4.0e-3, 1.0e-9, "settle out - vcm at code 20");

        // Open-loop ramp, rate * (vos + search_shift) = 4920 V/s at code 0
        run = 1'b0;
        settle = 1'b0;
        code = 5'd0;
        wait_until(15);
        check_near(out, VCM, 1.0e-12, "out under rst_out in the search");
        rst_out = 1'b0;
        wait_until(65);
        check_near(out - VCM, 0.246, 0.246e-3, "ramp 50 us after rst_out at code 0");
        wait_until(215);
        check_near(out, 1.0, 1.0e-12, "ramp clipped at out_high");

        // Falling ramp at code 31, -4380 V/s, clipped at out_low
        rst_out = 1'b1;
        code = 5'd31;
        wait_until(220);
        rst_out = 1'b0;
        wait_until(250);
        check_near(out - VCM, -0.1314, 0.1314e-3, "ramp 30 us after rst_out at code 31");
        wait_until(400);
        check_near(out, 0.1, 1.0e-12, "ramp clipped at out_low");

        // Latch offset, 120 V/s at code 16: 3 mV after 25 us, 7.2 mV after 60 us
        rst_out = 1'b1;
        code = 5'd16;
        wait_until(405);
        rst_out = 1'b0;
        wait_until(430);
        pulse_strobe();
        check(cmp === 1'b0, "cmp 1 with out 3 mV above vcm, inside the 5 mV latch offset");
        wait_until(465);
        pulse_strobe();
        check(cmp === 1'b1, "cmp 0 with out 7.2 mV above vcm");

        // cmp holds while out falls, then follows the next strobe
        code = 5'd31;
        wait_until(600);
        check(out < VCM, "out still above vcm at code 31");
        check(cmp === 1'b1, "cmp moved without a strobe");
        pulse_strobe();
        check(cmp === 1'b0, "cmp 1 with out below vcm");

        // Normal mode starts from rest with 1 mV across the inputs, then a 1 mV step, both on
        // top of the leakage term
        rst_out = 1'b1;
        code = 5'd16;
        wait_until(605);
        vinp = VCM + 0.5e-3;
        vinn = VCM - 0.5e-3;
        run = 1'b1;
        settle = 1'b1;
        wait_until(610);
        settle = 1'b0;
        wait_until(720);
        check_near(out - VCM, LEAKAGE, 1.0e-9, "out - vcm 110 us into normal mode with a steady input");
        vinp = VCM + 1.0e-3;
        vinn = VCM - 1.0e-3;
        wait_until(830);
        check_near(out - VCM, 0.1 + LEAKAGE, 0.5e-3, "step response 110 us after a 1 mV step");

        // Clipped at out_high after a 10 mV step
        vinp = VCM + 6.0e-3;
        vinn = VCM - 6.0e-3;
        wait_until(900);
        check_near(out, 1.0, 1.0e-12, "normal mode clipped at out_high");

        // Band: 10 Hz in mid-band, and 3 dB down at f_high
        vinp = VCM;
        vinn = VCM;
        run = 1'b0;
        wait_until(905);
        run = 1'b1;
        settle = 1'b1;
        wait_until(910);
        settle = 1'b0;
        sine(10.0, 1.0e-3, 1, 200, amplitude, at_peak);
        check_near(amplitude, 0.1, 1.0e-3, "10 Hz amplitude for 1 mV");
        check_near(at_peak, 0.1, 1.0e-3, "10 Hz output at the input's positive peak");

        sine(20.0e3, 1.0e-3, 20, 1000, amplitude, at_peak);
        check_near(amplitude, 0.1 / $sqrt(2.0), 0.7e-3, "20 kHz amplitude for 1 mV");
        check_near(at_peak, 0.05, 1.0e-3, "20 kHz output at the input's peak, 45 degrees late");

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "orpec_model_tb failed");
        $finish;
    end

endmodule
