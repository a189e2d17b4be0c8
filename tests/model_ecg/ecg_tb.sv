// Ten-second ECG record through orpec_trim and orpec_model (Icarus, -g2012)

`timescale 1ns / 1ps

module ecg_tb;

    // 32.768 kHz clock, reset released a quarter cycle before the first edge
    localparam real HALF = 15258.789;
    localparam real VCM = 0.38;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       run, settle, rst_out, strobe, done, cmp;
    logic [4:0] code;
    real        vinp, vinn;
    real        vcm = VCM;
    real        out;
    real        sample_s, vdiff;

    orpec_trim trim (.clk, .rst_n, .cmp, .run, .settle, .rst_out, .strobe, .code, .done);
    orpec_model model (.vinp, .vinn, .vcm, .run, .settle, .rst_out, .strobe, .code, .out, .cmp);

    real record_time [$];
    real record_value [$];

    always #(HALF) clk = ~clk;

    task automatic read_record(input string path);
        int    file;
        int    line_number = 0;
        string line;
        real   time_s, value;

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "ecg_tb: cannot open record %s", path);
        while ($fgets(line, file)) begin
            line_number++;
            if (line.len() == 0 || line[0] == "#")
                continue;
            if ($sscanf(line, "%f %f", time_s, value) != 2)
                $fatal(1, "ecg_tb: %s line %0d: expected time and value", path, line_number);
            record_time.push_back(time_s);
            record_value.push_back(value);
        end
        $fclose(file);
        if (record_time.size() < 2)
            $fatal(1, "ecg_tb: %s holds no record", path);
    endtask

    task automatic apply(input real value);
        vdiff = value;
        vinp = vcm + value / 2.0;
        vinn = vcm - value / 2.0;
    endtask

    initial begin
        string record_path, wave_path;
        int    wave;
        real   first_edge, run_edge, sample_ns, start;
        int    cycles;
        int    substeps;

        if (!$value$plusargs("record=%s", record_path))
            $fatal(1, "ecg_tb: no +record=PATH");
        if (!$value$plusargs("wave=%s", wave_path))
            $fatal(1, "ecg_tb: no +wave=PATH");
        substeps = 100;
        if ($test$plusargs("substeps=") && !$value$plusargs("substeps=%d", substeps))
            $fatal(1, "ecg_tb: +substeps needs a number");
        read_record(record_path);
        sample_ns = (record_time[1] - record_time[0]) * 1e9;
        apply(record_value[0]);

        // Search from reset
        #(1.5 * HALF) rst_n = 1'b1;
        @(posedge clk) first_edge = $realtime;
        fork
            @(posedge run) run_edge = $realtime;
            #(40 * 2 * HALF) $fatal(1, "ecg_tb: run never rose");
        join_any
        disable fork;
        cycles = $rtoi((run_edge - first_edge) / (2 * HALF) + 0.5);
        @(posedge done);
        if ($isunknown(code))
            $fatal(1, "ecg_tb: final code unknown");
        $display("final code %05b, %0d cycles, normal mode from %.1f us", code, cycles, $realtime / 1e3);

        wave = $fopen(wave_path, "w");
        if (wave == 0)
            $fatal(1, "ecg_tb: cannot write %s", wave_path);
        $fdisplay(wave, "# orpec_model with orpec_trim, ECG record from the start of normal mode");
        $fdisplay(wave, "# code %05b", code);
        $fdisplay(wave, "# cycles %0d", cycles);
        $fdisplay(wave, "# vcm %.6f", vcm);
        $fdisplay(wave, "# record_s vdiff_v out_v");

        // Record, linear between samples in substeps steps, one line a sample
        start = $realtime;
        for (int i = 0; i < record_time.size(); i++) begin
            apply(record_value[i]);
            sample_s = ($realtime - start) * 1e-9;
            $fstrobe(wave, "%.6f %.9e %.9e", sample_s, vdiff, out);
            if (i + 1 == record_time.size())
                break;
            for (int k = 1; k < substeps; k++) begin
                #(sample_ns / substeps);
                apply(record_value[i] + (record_value[i + 1] - record_value[i]) * k / substeps);
            end
            #(sample_ns / substeps);
        end
        #1;
        $fclose(wave);
        $finish;
    end

endmodule
