// tisel real-number model

`timescale 1ps/1ps

module tisel_model (
    input  real         vinp,
    input  real         vinn,
    input  logic        enable,
    input  logic        count_en,
    input  logic        sample,
    output logic [7:0]  tspc_q,
    output logic [19:0] taps,
    output real         phase_p,
    output real         phase_n
);

    localparam int KEYS = 38;
    localparam int STEP_KEY = 18;

    function automatic string key_name(input int index);
        case (index)
            0: return "vcm";
            1: return "f0_p";
            2: return "k1_p";
            3: return "k2_p";
            4: return "k3_p";
            5: return "f0_n";
            6: return "k1_n";
            7: return "k2_n";
            8: return "k3_n";
            9: return "skew_p";
            10: return "skew_n";
            11: return "phase0_p";
            12: return "phase0_n";
            13: return "start_delay";
            14: return "sample_delay";
            15: return "gate_delay";
            16: return "latch_delay";
            17: return "divider_delay";
            default:
                if (index < STEP_KEY + 10)
                    return $sformatf("step_p_%0d", index - STEP_KEY);
                else
                    return $sformatf("step_n_%0d", index - STEP_KEY - 10);
        endcase
    endfunction

    real value [KEYS];

    // Per VCO (0 is P, 1 is N)
    real f0 [2], k1 [2], k2 [2], k3 [2];
    real skew [2];
    real start_phase [2];
    real fall_at [2][10];
    real low_for [2][10];
    real vcm;
    real start_delay, sample_delay, gate_delay, latch_delay, divider_delay;

    // Read the parameter file
    task automatic read_parameters;
        string path, line, key, text, rest;
        int fd, found, index, number;
        bit seen [KEYS];
        real number_value, total;

        if (!$value$plusargs("model=%s", path))
            $fatal(1, "tisel_model: no +model=PATH given");
        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "tisel_model: cannot open %s", path);
        foreach (seen[k]) seen[k] = 0;
        number = 0;

        while (!$feof(fd)) begin
            line = "";
            if ($fgets(line, fd) == 0) break;
            number++;

            // Drop the comment and skip blank lines
            for (int c = 0; c < line.len(); c++)
                if (line[c] == "#") begin
                    line = line.substr(0, c - 1);
                    break;
                end
            key = "";
            text = "";
            rest = "";
            found = $sscanf(line, "%s %s %s", key, text, rest);
            if (found <= 0 || key == "") continue;
            if (found != 2)
                $fatal(1, "tisel_model: %s line %0d is not 'key value': %s", path, number, line);

            index = -1;
            for (int k = 0; k < KEYS; k++)
                if (key == key_name(k)) index = k;
            if (index < 0)
                $fatal(1, "tisel_model: %s line %0d has an unknown key %s", path, number, key);
            if ($sscanf(text, "%g%s", number_value, rest) != 1)
                $fatal(1, "tisel_model: %s line %0d has no number for %s: %s", path, number, key, text);
            value[index] = number_value;
            seen[index] = 1;
        end
        $fclose(fd);

        foreach (seen[k])
            if (!seen[k])
                $fatal(1, "tisel_model: %s has no key %s", path, key_name(k));

        // Unpack the keys
        vcm = value[0];
        for (int v = 0; v < 2; v++) begin
            f0[v] = value[1 + 4 * v];
            k1[v] = value[2 + 4 * v];
            k2[v] = value[3 + 4 * v];
            k3[v] = value[4 + 4 * v];
            skew[v] = value[9 + v];
            start_phase[v] = value[11 + v];
            if (f0[v] <= 0.0)
                $fatal(1, "tisel_model: f0 of VCO %0d must be positive", v);
            if (start_phase[v] < 0.0 || start_phase[v] >= 10.0)
                $fatal(1, "tisel_model: start phase of VCO %0d must lie in [0, 10) steps", v);

            // Falling edge of each comb tap, in periods after that of tap 0
            total = 0.0;
            for (int k = 0; k < 10; k++) begin
                fall_at[v][k] = total;
                if (value[STEP_KEY + 10 * v + k] <= 0.0)
                    $fatal(1, "tisel_model: step %0d of VCO %0d must be positive", k, v);
                total += value[STEP_KEY + 10 * v + k];
            end
            if (total < 0.999 || total > 1.001)
                $fatal(1, "tisel_model: the steps of VCO %0d sum to %f, not 1", v, total);
            for (int k = 0; k < 10; k++)
                fall_at[v][k] = fall_at[v][k] / total;

            // A tap buffer compares A_k with B_k, so each tap rises where its partner five
            // positions on falls, and stays low for the steps in between
            for (int k = 0; k < 10; k++)
                low_for[v][k] = k < 5 ? fall_at[v][k + 5] - fall_at[v][k] : 1.0 + fall_at[v][k - 5] - fall_at[v][k];
        end
        start_delay = value[13];
        sample_delay = value[14];
        gate_delay = value[15];
        latch_delay = value[16];
        divider_delay = value[17];
    endtask

    // Frequency of one VCO against its own input
    function real frequency(input int v, input real vin);
        real x, f;
        x = vin - vcm;
        f = f0[v] + x * (k1[v] + x * (k2[v] + x * k3[v]));
        return f > 0.01 * f0[v] ? f : 0.01 * f0[v];
    endfunction

    // Phase of each VCO: theta periods at time last, rising at the held frequency
    real  theta [2];
    real  hold [2];
    real  last [2];
    logic running = 1'b0;
    int   epoch = 0;

    function real phase_at(input int v, input real now);
        return theta[v] + hold[v] * (now - last[v]);
    endfunction

    // Level of comb tap k at phase p: low from its fall until its partner's fall plus the skew
    function logic tap_level(input int v, input int k, input real p);
        real since;
        since = p - fall_at[v][k];
        since = since - $floor(since);
        return since >= low_for[v][k] + skew[v] * hold[v];
    endfunction

    task park;
        theta[0] = start_phase[0] / 10.0;
        theta[1] = start_phase[1] / 10.0;
        hold[0] = 0.0;
        hold[1] = 0.0;
        last[0] = $realtime * 1e-12;
        last[1] = last[0];
        phase_p = start_phase[0];
        phase_n = start_phase[1];
    endtask

    // Count gate as seen by the dividers. A bench can make the dividers take the opening later
    // than the closing (+open_lag=SECONDS), as the transistor divider does.
    logic gate = 1'b0;
    real  open_lag = 0.0;

    initial
        void'($value$plusargs("open_lag=%f", open_lag));

    always @(count_en)
        gate <= #((count_en ? gate_delay + open_lag : gate_delay) * 1e12) count_en;

    // Falling edges of the counted taps A0, A2, B0, B2 (comb positions 0, 2, 5, 7), toggled once per edge.
    // One word per divider, because Icarus wakes every reader of a packed vector on any of its bits.
    logic fell [8];
    logic fell_next [8];

    initial
        for (int r = 0; r < 8; r++) begin
            fell[r] = 1'b0;
            fell_next[r] = 1'b0;
        end

    // Load the parameters and park
    initial begin
        read_parameters;
        park;
        tspc_q = '0;
        taps = '0;
    end

    // Run from start_delay after enable rises, park while it is low
    always @(posedge enable) begin
        int rise;

        rise = epoch;
        #(start_delay * 1e12);
        if (enable === 1'b1 && epoch == rise) begin
            last[0] = $realtime * 1e-12;
            last[1] = last[0];
            running = 1'b1;
        end
    end

    always @(enable)
        if (enable !== 1'b1) begin
            running = 1'b0;
            epoch++;
            park;
            tspc_q <= '0;
            taps <= '0;
        end

    // Each VCO steps one period at a time, from one fall of tap A0 to the next. The frequency is
    // held for the period at its value extrapolated to the middle of the period, so the held
    // frequency is the period's mean and the phase carries no delay that depends on the input.
    for (genvar v = 0; v < 2; v++) begin : vco
        real  f_now, f_before, t_before, f_mid, start, now, moment;
        int   current;

        always begin
            wait (running);
            current = epoch;
            t_before = -1.0;
            while (running && epoch == current) begin
                now = last[v];
                f_now = frequency(v, v == 0 ? vinp : vinn);
                f_mid = f_now;
                if (t_before >= 0.0)
                    f_mid = f_now + (f_now - f_before) * 0.5 / (f_now * (now - t_before));
                f_before = f_now;
                t_before = now;

                // Place the counted falls of this period, A0 at its end
                moment = $realtime;
                start = theta[v] - $floor(theta[v]);
                hold[v] = f_mid;
                if (fall_at[v][2] > start) begin
                    fell_next[4 * v + 1] = !fell_next[4 * v + 1];
                    fell[4 * v + 1] <= #((now + (fall_at[v][2] - start) / f_mid) * 1e12 - moment) fell_next[4 * v + 1];
                end
                if (fall_at[v][5] > start) begin
                    fell_next[4 * v + 2] = !fell_next[4 * v + 2];
                    fell[4 * v + 2] <= #((now + (fall_at[v][5] - start) / f_mid) * 1e12 - moment) fell_next[4 * v + 2];
                end
                if (fall_at[v][7] > start) begin
                    fell_next[4 * v + 3] = !fell_next[4 * v + 3];
                    fell[4 * v + 3] <= #((now + (fall_at[v][7] - start) / f_mid) * 1e12 - moment) fell_next[4 * v + 3];
                end
                fell_next[4 * v] = !fell_next[4 * v];
                fell[4 * v] <= #((now + (1.0 - start) / f_mid) * 1e12 - moment) fell_next[4 * v];

                // Sleep to the end of the period on the ideal time, so rounding to 1 ps never adds up
                #((now + (1.0 - start) / f_mid) * 1e12 - moment);
                if (running && epoch == current) begin
                    theta[v] = $floor(theta[v]) + 1.0;
                    last[v] = now + (1.0 - start) / f_mid;
                    if (v == 0)
                        phase_p = 10.0 * theta[0];
                    else
                        phase_n = 10.0 * theta[1];
                end
            end
        end
    end

    // Dividers toggle on each falling edge of their tap while the gate is open
    for (genvar r = 0; r < 8; r++) begin : divider
        always @(fell[r])
            if (running && gate === 1'b1)
                tspc_q[r] <= #(divider_delay * 1e12) !tspc_q[r];
    end

    // Latches take the comb levels on the rising sample edge
    always @(posedge sample) begin
        logic [19:0] level;
        real now;

        #(sample_delay * 1e12);
        now = $realtime * 1e-12;
        for (int v = 0; v < 2; v++)
            for (int k = 0; k < 10; k++)
                level[10 * v + k] = tap_level(v, k, phase_at(v, now));
        phase_p = 10.0 * phase_at(0, now);
        phase_n = 10.0 * phase_at(1, now);
        if (enable === 1'b1)
            taps <= #(latch_delay * 1e12) level;
    end

endmodule
