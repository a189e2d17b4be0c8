// orpec_model is the real-number model of the orpecgamp channel, for the chip's simulations.
// While run is low the OTA integrates its own offset open loop, from vcm after every rst_out
// cycle, and the latch decides sign(out - vcm - latch_offset) at each rising edge of strobe.
// With run high the channel follows its offset in the settle cycle and then amplifies the
// electrode signal through a first-order high-pass and low-pass in normal mode, where the
// leakage into the input nodes adds its own term to the output's DC.

`timescale 1ns / 1ps

module orpec_model (
    input  real        vinp,
    input  real        vinn,
    input  real        vcm,
    input  logic       run,
    input  logic       settle,
    input  logic       rst_out,
    input  logic       strobe,
    input  logic [4:0] code,
    output real        out,
    output logic       cmp
);

    localparam int NAMES = 41;
    localparam real PI = 3.14159265358979;

    typedef enum {UNKNOWN, SEARCH, SETTLE, NORMAL} mode_t;

    // Parameters, from +model_params
    real gain, f_low, f_high, rate, search_shift, out_low, out_high, latch_offset, leakage;
    real vos [0:31];
    real step_ns = 100.0;

    // State
    bit    loaded = 1'b0;
    real   last_time;
    mode_t mode = UNKNOWN;
    real   ramp;
    real   highpass;
    real   lowpass;

    // Inputs held since the last update
    mode_t held_mode = UNKNOWN;
    bit    held_reset;
    real   held_slope;
    real   held_signal;

    function automatic real clip(input real value);
        if (value < out_low)
            return out_low;
        if (value > out_high)
            return out_high;
        return value;
    endfunction

    function automatic mode_t mode_now();
        // Icarus 13 reads $isunknown of any concatenation as 1, so each signal goes on its own.
        if ($isunknown(run) || $isunknown(settle) || $isunknown(rst_out) || $isunknown(code))
            return UNKNOWN;
        if (!run)
            return SEARCH;
        if (settle)
            return SETTLE;
        return NORMAL;
    endfunction

    // Parameter file
    function automatic string parameter_name(input int index);
        case (index)
            0: return "gain";
            1: return "f_low";
            2: return "f_high";
            3: return "rate";
            4: return "search_shift";
            5: return "out_low";
            6: return "out_high";
            7: return "latch_offset";
            8: return "leakage";
            default: return $sformatf("vos_%0d", index - 9);
        endcase
    endfunction

    task automatic read_parameters(input string path);
        int    file;
        int    line_number;
        int    fields;
        int    index;
        string line;
        string name;
        string rest;
        real   value;
        real   values [0:NAMES-1];
        bit    seen [0:NAMES-1];

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "orpec_model: cannot open parameter file %s", path);
        for (int i = 0; i < NAMES; i++)
            seen[i] = 1'b0;

        line_number = 0;
        while ($fgets(line, file)) begin
            line_number++;
            for (int i = 0; i < line.len(); i++)
                if (line[i] == "#") begin
                    line = line.substr(0, i - 1);
                    break;
                end

            name = "";
            rest = "";
            fields = $sscanf(line, "%s %f %s", name, value, rest);
            if (fields <= 0 || name == "")
                continue;
            if (fields != 2 || value != value)
                $fatal(1, "orpec_model: %s line %0d: expected a name and a number", path, line_number);

            index = -1;
            for (int i = 0; i < NAMES; i++)
                if (name == parameter_name(i))
                    index = i;
            if (index < 0)
                $fatal(1, "orpec_model: %s line %0d: unknown parameter %s", path, line_number, name);
            if (seen[index])
                $fatal(1, "orpec_model: %s line %0d: %s given twice", path, line_number, name);
            seen[index] = 1'b1;
            values[index] = value;
        end
        $fclose(file);

        for (int i = 0; i < NAMES; i++)
            if (!seen[i])
                $fatal(1, "orpec_model: %s has no %s", path, parameter_name(i));

        gain         = values[0];
        f_low        = values[1];
        f_high       = values[2];
        rate         = values[3];
        search_shift = values[4];
        out_low      = values[5];
        out_high     = values[6];
        latch_offset = values[7];
        leakage      = values[8];
        for (int c = 0; c < 32; c++)
            vos[c] = values[9 + c];

        if (gain <= 0.0 || rate <= 0.0 || f_low <= 0.0 || f_high <= f_low || out_high <= out_low)
            $fatal(1, "orpec_model: %s: %s", path,
                   "gain, rate and f_low must be positive, f_high above f_low, out_high above out_low");
    endtask

    // Advance to now
    // Every input is held constant between updates, so the ramp and both filters are
    // solved exactly over any interval and the time step only sets how often out is refreshed.
    task automatic update();
        real   dt;
        real   decay_low;
        real   decay_high;
        real   w_low;
        real   w_high;
        real   input_now;
        mode_t next;

        if (!loaded)
            return;

        dt = ($realtime - last_time) * 1.0e-9;
        last_time = $realtime;
        w_low = 2.0 * PI * f_low;
        w_high = 2.0 * PI * f_high;

        // Interval just ended
        case (held_mode)
            SEARCH:
                if (!held_reset)
                    ramp = clip(ramp + held_slope * dt);
            NORMAL: begin
                decay_low = $exp(-w_low * dt);
                decay_high = $exp(-w_high * dt);
                lowpass = lowpass * decay_high
                        + highpass * w_high * (decay_low - decay_high) / (w_high - w_low);
                highpass = highpass * decay_low;
            end
            default: ;
        endcase

        // The high-pass state is the signal minus its slow average, so a step of the input
        // moves it by the same step.
        input_now = gain * (vinp - vinn);
        next = mode_now();
        if (next == NORMAL && held_mode == NORMAL)
            highpass += input_now - held_signal;
        if (next == NORMAL && held_mode != NORMAL) begin
            highpass = 0.0;
            lowpass = 0.0;
        end
        if (next == SEARCH && held_mode != SEARCH)
            ramp = out;
        if (next == SEARCH && rst_out)
            ramp = vcm;
        mode = next;

        // Output
        case (mode)
            SEARCH: out = ramp;
            SETTLE: out = vcm + vos[code];
            NORMAL: out = clip(vcm + vos[code] + leakage + lowpass);
            default: ;
        endcase

        held_mode = mode;
        held_reset = rst_out === 1'b1;
        held_slope = $isunknown(code) ? 0.0 : rate * (vos[code] + search_shift);
        held_signal = input_now;
    endtask

    always @(vinp, vinn, vcm, run, settle, rst_out, code)
        update();

    // Latch
    always @(posedge strobe) begin
        update();
        cmp <= out - vcm - latch_offset > 0.0;
    end

    initial begin
        string path;

        cmp = 1'b0;
        out = 0.0;
        if (!$value$plusargs("model_params=%s", path))
            $fatal(1, "orpec_model: no +model_params=PATH");
        read_parameters(path);
        if ($test$plusargs("model_step_ns=") && !$value$plusargs("model_step_ns=%f", step_ns)
            || !(step_ns > 0.0))
            $fatal(1, "orpec_model: +model_step_ns must be a positive number");

        ramp = vcm;
        out = vcm;
        last_time = $realtime;
        loaded = 1'b1;
        update();
        forever #(step_ns) update();
    end

endmodule
