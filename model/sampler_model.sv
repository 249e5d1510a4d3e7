// Timed real-number model of the sample-and-hold, its trim array and its comparator.
`timescale 1ns/1ps

module sampler_model #(
    parameter real UPDATE_NS = 0.1  // output update step in hold; the comparator does not depend on it
) (
    input  logic       clk,
    input  real        inp,
    input  real        inn,
    input  logic [5:0] trim,        // sign and magnitude, trim[5] set is negative
    input  logic       swap,
    input  logic       cmp_en,
    output real        held,        // differential held output, V
    output logic       cmp
);

    localparam int  PARAMETER_COUNT = 21;
    localparam int  HISTORY = 1024;     // input changes kept for a sampling instant before the edge

    // PARAMETERS
    real aperture_ns;               // sampling instant after the rising clk edge, may be negative
    real gain_error_pct;
    real offset_mv;
    real step_plus_mv [5];          // held change of each magnitude bit, positive codes
    real step_minus_mv [5];         // held change of each magnitude bit, negative codes
    real slew_v_per_us;
    real tau_ns;
    real delay_ns;                  // dead time from the start of the hold to the start of the slew
    real overshoot_mv_per_ns;       // slow term per ns of slew, negative for a shortfall
    real slow_tau_ns;
    real track_residue;             // fraction of the held value left at the end of the track
    real noise_uv;                  // held-output noise, rms
    real comparator_offset_mv;      // reversed by the swap

    bit  noise_on;
    int  seed;

    // PARAMETER FILE
    // Every name must appear exactly once, so a short or garbled file stops the run at time 0.
    function automatic int parameter_index(input logic [8*32-1:0] name);
        case (name)
            "aperture_ns":          parameter_index = 0;
            "gain_error_pct":       parameter_index = 1;
            "offset_mv":            parameter_index = 2;
            "step_plus_mv_0":       parameter_index = 3;
            "step_plus_mv_1":       parameter_index = 4;
            "step_plus_mv_2":       parameter_index = 5;
            "step_plus_mv_3":       parameter_index = 6;
            "step_plus_mv_4":       parameter_index = 7;
            "step_minus_mv_0":      parameter_index = 8;
            "step_minus_mv_1":      parameter_index = 9;
            "step_minus_mv_2":      parameter_index = 10;
            "step_minus_mv_3":      parameter_index = 11;
            "step_minus_mv_4":      parameter_index = 12;
            "slew_v_per_us":        parameter_index = 13;
            "tau_ns":               parameter_index = 14;
            "noise_uv":             parameter_index = 15;
            "comparator_offset_mv": parameter_index = 16;
            "delay_ns":             parameter_index = 17;
            "overshoot_mv_per_ns":  parameter_index = 18;
            "slow_tau_ns":          parameter_index = 19;
            "track_residue":        parameter_index = 20;
            default:                parameter_index = -1;
        endcase
    endfunction

    initial begin : read_parameters
        string path;
        logic [8*32-1:0] name;      // fscanf gives a string variable no width in Icarus
        int    handle, fields, index, count;
        real   value, values [PARAMETER_COUNT];
        logic [PARAMETER_COUNT-1:0] seen;

        if (!$value$plusargs("model_params=%s", path))
            $fatal(1, "sampler_model: no +model_params=FILE given");
        handle = $fopen(path, "r");
        if (handle == 0)
            $fatal(1, "sampler_model: cannot open parameter file %s", path);

        seen  = '0;
        count = 0;
        while (!$feof(handle)) begin
            fields = $fscanf(handle, " %s %f ", name, value);
            if (fields <= 0 && $feof(handle))
                break;
            if (fields != 2)
                $fatal(1, "sampler_model: unreadable line in %s after %0d parameters", path, count);
            index = parameter_index(name);
            if (index < 0)
                $fatal(1, "sampler_model: unknown parameter %0s in %s", name, path);
            if (seen[index])
                $fatal(1, "sampler_model: %0s given twice in %s", name, path);
            seen[index]   = 1'b1;
            values[index] = value;
            count++;
        end
        $fclose(handle);
        if (!(&seen))
            $fatal(1, "sampler_model: %0d of %0d parameters in %s", count, PARAMETER_COUNT, path);

        aperture_ns    = values[0];
        gain_error_pct = values[1];
        offset_mv      = values[2];
        for (int bit_index = 0; bit_index < 5; bit_index++) begin
            step_plus_mv[bit_index]  = values[3 + bit_index];
            step_minus_mv[bit_index] = values[8 + bit_index];
        end
        slew_v_per_us        = values[13];
        tau_ns               = values[14];
        noise_uv             = values[15];
        comparator_offset_mv = values[16];
        delay_ns             = values[17];
        overshoot_mv_per_ns  = values[18];
        slow_tau_ns          = values[19];
        track_residue        = values[20];
        if (slew_v_per_us <= 0.0 || tau_ns <= 0.0 || slow_tau_ns <= 0.0 || noise_uv < 0.0)
            $fatal(1, "sampler_model: slew, tau, slow tau or noise out of range in %s", path);
        if (delay_ns < 0.0 || track_residue <= -1.0 || track_residue >= 1.0)
            $fatal(1, "sampler_model: delay or track residue out of range in %s", path);

        noise_on = !$test$plusargs("model_noise_off");
        if (!$value$plusargs("model_seed=%d", seed))
            seed = 1;
    end

    // INSTANCE MISMATCH
    // A bench that sweeps offsets or draws instances replaces the two offsets of the parameter
    // file after time 0; every other parameter stays the corner's.
    task automatic set_mismatch(input real offset_value_mv, input real comparator_offset_value_mv);
        offset_mv            = offset_value_mv;
        comparator_offset_mv = comparator_offset_value_mv;
    endtask

    // SAMPLED VALUE
    function automatic real trim_mv(input logic [5:0] code);
        trim_mv = 0.0;
        for (int bit_index = 0; bit_index < 5; bit_index++)
            if (code[bit_index])
                trim_mv += code[5] ? step_minus_mv[bit_index] : step_plus_mv[bit_index];
    endfunction

    function automatic real gaussian();
        gaussian = $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    // HOLD TRAJECTORY
    // The output stays where the track left it for the dead time, then moves toward the sampled
    // value at the slew rate and turns exponential where the exponential's own slope falls below
    // the slew rate, so the two pieces meet in value and slope. Slewing leaves charge on the
    // amplifier's compensation, which returns as a slow term in proportion to the slew time: it
    // rises with tau and decays with the slow time constant.
    function automatic real trajectory(input real start, input real target, input real elapsed_ns);
        real distance, tail, slew_ns, sign, moving_ns, late_ns, slow;
        moving_ns = elapsed_ns - delay_ns;
        distance  = target - start;
        sign      = distance < 0.0 ? -1.0 : 1.0;
        tail      = slew_v_per_us * 1.0e-3 * tau_ns;
        slew_ns   = (sign * distance > tail) ? (sign * distance - tail) / (slew_v_per_us * 1.0e-3) : 0.0;
        if (moving_ns <= 0.0)
            trajectory = start;
        else if (moving_ns < slew_ns)
            trajectory = start + sign * slew_v_per_us * 1.0e-3 * moving_ns;
        else if (slew_ns > 0.0) begin
            late_ns    = moving_ns - slew_ns;
            slow       = sign * overshoot_mv_per_ns * 1.0e-3 * slew_ns
                       * ($exp(-late_ns / slow_tau_ns) - $exp(-late_ns / tau_ns));
            trajectory = target - sign * tail * $exp(-late_ns / tau_ns) + slow;
        end else
            trajectory = target - distance * $exp(-moving_ns / tau_ns);
    endfunction

    // INPUT HISTORY
    // The track RC makes the held value lag the input, which can put the effective sampling
    // instant ahead of the clock edge. Every input change is kept, so the value at an instant
    // before the edge can be looked up when the edge arrives.
    real history_time [HISTORY];
    real history_value [HISTORY];
    int  history_count = 0;

    task automatic record_input();
        history_time[history_count % HISTORY]  = $realtime;
        history_value[history_count % HISTORY] = inp - inn;
        history_count++;
    endtask

    initial #0 record_input();
    always @(inp, inn) record_input();

    function automatic real input_at(input real instant);
        int back, index;
        back = 1;
        index = (history_count - 1) % HISTORY;
        while (back < HISTORY && back < history_count && history_time[index] > instant) begin
            back++;
            index = (history_count - back) % HISTORY;
        end
        if (history_count == 0 || history_time[index] > instant)
            $fatal(1, "sampler_model: no input value kept for %0.3f ns", instant);
        input_at = history_value[index];
    endfunction

    // TRACK AND HOLD
    // The output short leaves a fraction of the held value in track, and the next hold starts
    // from it. A hold takes the input at the sampling instant and is timed from that instant, or
    // from the edge when the sampling instant lies ahead of it.
    real start, target, start_time, edge_time;

    initial begin
        held = 0.0;
        cmp  = 1'b0;
    end

    // The trim code is taken TRIM_READ_NS after the edge, where the interface lets it still change
    // (the search updates it on this same edge). The trajectory is timed from the sampling instant
    // or the edge all the same.
    localparam real TRIM_READ_NS = 2.0;

    always @(posedge clk) begin
        edge_time = $realtime;
        #(aperture_ns > TRIM_READ_NS ? aperture_ns : TRIM_READ_NS);
        if (clk === 1'b1) begin
            target = (1.0 + gain_error_pct * 1.0e-2) * input_at(edge_time + aperture_ns)
                   + (offset_mv + trim_mv(trim)) * 1.0e-3
                   + (noise_on ? noise_uv * 1.0e-6 * gaussian() : 0.0);
            start      = held;
            start_time = edge_time + (aperture_ns > 0.0 ? aperture_ns : 0.0);
            while (clk === 1'b1) begin
                held = trajectory(start, target, $realtime - start_time);
                #(UPDATE_NS);
            end
        end
    end

    // COMPARATOR
    // The swap exchanges the comparator inputs, so its offset stands against the held output with
    // the opposite sign in the swapped state. It decides on the held value at the end of the hold,
    // taken from the trajectory itself so that the decision does not depend on UPDATE_NS.
    real decided;

    always @(negedge clk) begin
        decided = trajectory(start, target, $realtime - start_time);
        if (cmp_en)
            cmp <= ((swap ? -decided : decided) + comparator_offset_mv * 1.0e-3) > 0.0;
        else
            cmp <= 1'b0;
        held = track_residue * decided;
    end

endmodule
