// tisel_ctrl decoder testbench (Icarus only)

`timescale 1ps/1ps

module tb_decoder;

    logic        clk = 0;
    logic        enable;
    logic [7:0]  tspc_q = 0;
    logic [19:0] taps = 0;
    wire         count_en, sample, valid;
    wire signed [11:0] code;
    wire signed [13:0] steps_a_p, steps_b_p, steps_p, steps_a_n, steps_b_n, steps_n;
    wire         clear_a_p, clear_b_p, clear_a_n, clear_b_n;
    wire  [3:0]  p_open_p, p_close_p, p_open_n, p_close_n;

    tisel_ctrl dut (.*);

    always #5000 clk = !clk;

    integer failures = 0;
    integer unknowns = 0;
    integer seed = 12345;

    // Comb pattern of a clean sample at position p, optionally bubbled
    function automatic logic [9:0] pattern(input integer p, input integer bubble);
        logic [9:0] value;
        for (int k = 0; k < 10; k++)
            value[k] = ((k - p + 10) % 10) >= 1 && ((k - p + 10) % 10) <= 5;
        if (bubble >= 0)
            value[bubble] = !value[bubble];
        return value;
    endfunction

    // Reference position rule, written independently of the RTL
    function automatic integer reference_position(input logic [9:0] value);
        integer best, best_distance, distance, found;
        found = 0;
        for (int p = 0; p < 10; p++)
            if (!value[p] && value[(p + 1) % 10]) found++;
        best = 0;
        best_distance = 99;
        for (int p = 0; p < 10; p++) begin
            if (found == 0 || (!value[p] && value[(p + 1) % 10])) begin
                distance = $countones(value ^ pattern(p, -1));
                if (distance < best_distance) begin
                    best = p;
                    best_distance = distance;
                end
            end
        end
        return best;
    endfunction

    // Exhaustive check of the position decoder
    logic [9:0] probe;
    wire  [3:0] probe_position;
    tisel_ctrl_position probe_decoder (.taps(probe), .position(probe_position));

    task automatic check_all_patterns;
        integer single_boundary_errors = 0;
        for (int value = 0; value < 1024; value++) begin
            probe = value[9:0];
            #1;
            if (probe_position > 9 || probe_position != reference_position(probe)) begin
                $display("FAIL pattern %b -> %0d, expected %0d", probe, probe_position,
                         reference_position(probe));
                failures++;
            end
        end
        // Patterns with a single falling boundary and any duty cycle
        for (int p = 0; p < 10; p++)
            for (int lows = 1; lows < 10; lows++) begin
                for (int k = 0; k < 10; k++)
                    probe[(p - k + 10) % 10] = k < lows ? 1'b0 : 1'b1;
                #1;
                if (probe_position != p) single_boundary_errors++;
            end
        $display("position decoder: 1024 patterns checked, %0d single-boundary errors", single_boundary_errors);
        failures += single_boundary_errors;
    endtask

    // Window schedule: per window and VCO, open/close positions, periods and bubbles
    localparam integer WINDOWS = 125;
    localparam integer HOLD_WINDOW = 124;
    integer open_position [WINDOWS][2];
    integer close_position [WINDOWS][2];
    integer periods [WINDOWS][2];
    integer open_bubble [WINDOWS][2];
    integer close_bubble [WINDOWS][2];
    integer expected_code [WINDOWS];
    integer expected_steps [WINDOWS][2];
    integer phase [2];

    task automatic build_schedule;
        integer pair;
        for (int w = 0; w < WINDOWS; w++) begin
            for (int v = 0; v < 2; v++) begin
                pair = v == 0 ? w % 100 : (w * 37 + 11) % 100;
                open_position[w][v] = pair % 10;
                close_position[w][v] = pair / 10;
                periods[w][v] = 100 + ($unsigned($random(seed)) % 140);
                open_bubble[w][v] = -1;
                close_bubble[w][v] = -1;
            end
        end

        // P without a clear ring A counter, N without a clear ring B counter, and the reverse
        open_position[100][0] = 0;  close_position[100][0] = 1;  open_position[100][1] = 4;  close_position[100][1] = 6;
        open_position[101][0] = 9;  close_position[101][0] = 2;  open_position[101][1] = 7;  close_position[101][1] = 5;
        open_position[102][0] = 1;  close_position[102][0] = 9;  open_position[102][1] = 5;  close_position[102][1] = 7;
        open_position[103][0] = 2;  close_position[103][0] = 0;  open_position[103][1] = 6;  close_position[103][1] = 4;
        open_position[104][0] = 4;  close_position[104][0] = 6;  open_position[104][1] = 0;  close_position[104][1] = 1;
        open_position[105][0] = 7;  close_position[105][0] = 5;  open_position[105][1] = 9;  close_position[105][1] = 2;
        open_position[106][0] = 6;  close_position[106][0] = 4;  open_position[106][1] = 1;  close_position[106][1] = 9;
        open_position[107][0] = 5;  close_position[107][0] = 7;  open_position[107][1] = 2;  close_position[107][1] = 0;

        // P opens two steps before A2 falls, and A2 misses that fall
        open_position[HOLD_WINDOW][0] = 0;  close_position[HOLD_WINDOW][0] = 4;
        open_position[HOLD_WINDOW][1] = 0;  close_position[HOLD_WINDOW][1] = 1;

        // Bubbles one to three taps away from the falling boundary
        for (int w = 108; w < HOLD_WINDOW; w++)
            for (int v = 0; v < 2; v++) begin
                open_bubble[w][v] = (open_position[w][v] + 2 + ((w + v) % 6)) % 10;
                close_bubble[w][v] = (close_position[w][v] + 7 + ((w + 3 * v) % 2)) % 10;
            end

        // Large and small periods wrap the 9-bit counters
        periods[10][0] = 0;   periods[11][1] = 0;
        periods[12][0] = 255; periods[12][1] = 1;
        periods[13][0] = 1;   periods[13][1] = 255;
    endtask

    // Behavioural VCOs: true phase in steps, counted taps and latched patterns
    integer open_total [2];
    integer close_total [2];
    integer counted [8];
    integer injected = 0;
    integer no_clear_a = 0;
    integer no_clear_b = 0;

    function automatic integer floor_div10(input integer value);
        return value >= 0 ? value / 10 : -((-value + 9) / 10);
    endfunction

    task automatic plan_window(input integer w);
        integer comb, r, error;
        for (int v = 0; v < 2; v++) begin
            open_total[v] = phase[v] + 20 + ((open_position[w][v] - phase[v] % 10 + 10) % 10);
            close_total[v] = open_total[v] + 10 * periods[w][v]
                           + ((close_position[w][v] - open_position[w][v] + 10) % 10);
            phase[v] = close_total[v];
            expected_steps[w][v] = close_total[v] - open_total[v];
            for (int c = 0; c < 4; c++) begin
                comb = c == 0 ? 0 : c == 1 ? 2 : c == 2 ? 5 : 7;
                r = 4 * v + c;
                counted[r] = floor_div10(close_total[v] - comb) - floor_div10(open_total[v] - comb);

                // Miscount a tap that fell near a sample, as the latch lead and divider lag allow:
                // at the tap's own position and in the two positions before it at the open, at the
                // tap's own position and the one before it at the close
                error = 0;
                if (open_position[w][v] == comb && $random(seed) % 2) error += 1;
                if (open_position[w][v] == (comb + 9) % 10 && $random(seed) % 2) error -= 1;
                if (open_position[w][v] == (comb + 8) % 10 && $random(seed) % 2) error -= 1;
                if (close_position[w][v] == comb && $random(seed) % 2) error -= 1;
                if (close_position[w][v] == (comb + 9) % 10 && $random(seed) % 2) error += 1;
                if (w == HOLD_WINDOW && r == 1) error -= 1;
                if (error != 0) injected++;
                counted[r] = counted[r] + error;
            end
        end
        expected_code[w] = expected_steps[w][0] - expected_steps[w][1];
        if (expected_code[w] > 2047) expected_code[w] = 2047;
        if (expected_code[w] < -2048) expected_code[w] = -2048;
    endtask

    // Toggle each counted TSPC bit while the gate is open
    task automatic run_counter(input integer r, input integer edges);
        for (int e = 0; e < edges; e++) begin
            #(400 + 37 * r);
            if (!enable) return;
            tspc_q[r] = !tspc_q[r];
        end
    endtask

    // Latch the comb patterns a little after each sample edge
    integer current = 0;
    integer closed [$];

    always @(posedge sample) begin
        #150;
        if (current < WINDOWS) begin
            if (count_en)
                taps = {pattern(open_position[current][1], open_bubble[current][1]),
                        pattern(open_position[current][0], open_bubble[current][0])};
            else begin
                taps = {pattern(close_position[current][1], close_bubble[current][1]),
                        pattern(close_position[current][0], close_bubble[current][0])};
                closed.push_back(current);
            end
        end
    end

    // Drive one window per gate
    initial begin
        forever begin
            @(posedge count_en);
            if (current < WINDOWS) begin
                plan_window(current);
                fork
                    run_counter(0, counted[0]); run_counter(1, counted[1]);
                    run_counter(2, counted[2]); run_counter(3, counted[3]);
                    run_counter(4, counted[4]); run_counter(5, counted[5]);
                    run_counter(6, counted[6]); run_counter(7, counted[7]);
                join
                wait (!count_en);
                #1000;
                current++;
            end
        end
    end

    // Compare each code with the behavioural VCOs
    integer checked = 0;
    always @(posedge valid) begin
        integer w;
        #1;
        if (closed.size() == 0) begin
            if (current < WINDOWS) begin
                $display("FAIL valid without a closed window at %0t ps", $time);
                failures++;
            end
            w = -1;
        end else
            w = closed.pop_front();
        if (w >= 0) begin
        if (!clear_a_p) no_clear_a++;
        if (!clear_b_n) no_clear_b++;
        if (code !== 12'(expected_code[w]) || steps_p !== 14'(expected_steps[w][0])
            || steps_n !== 14'(expected_steps[w][1])
            || (clear_a_p && clear_b_p && steps_a_p !== steps_b_p)
            || (clear_a_n && clear_b_n && steps_a_n !== steps_b_n)) begin
            $display("FAIL window %0d: code %0d expected %0d, P %0d/%0d open %0d close %0d (A %0d%s B %0d%s), N %0d/%0d open %0d close %0d (A %0d%s B %0d%s)",
                     w, code, expected_code[w], steps_p, expected_steps[w][0], p_open_p, p_close_p,
                     steps_a_p, clear_a_p ? "" : "*", steps_b_p, clear_b_p ? "" : "*",
                     steps_n, expected_steps[w][1], p_open_n, p_close_n,
                     steps_a_n, clear_a_n ? "" : "*", steps_b_n, clear_b_n ? "" : "*");
            failures++;
        end
        checked++;
        if (checked % 25 == 0)
            $display("  %0d windows checked at %0t ps", checked, $time);
        end
    end

    // Fail on any unknown output once the clock runs
    logic checking = 0;

    always @(negedge clk)
        if (checking && (^{code, valid, count_en, sample}) === 1'bx) begin
            if (unknowns == 0) $display("FAIL first unknown output at %0t ps: %b %b %b %b", $time, code, valid, count_en, sample);
            unknowns++;
        end

    // Check window timing against enable
    realtime enable_rise;
    integer timing_errors = 0;

    task automatic check_wake(input realtime delay);
        realtime gate_rise;
        enable = 0;
        tspc_q = 0;
        #delay;
        enable = 1;
        enable_rise = $realtime;
        @(posedge count_en);
        gate_rise = $realtime;
        if (gate_rise - enable_rise < 20000 || gate_rise - enable_rise > 30000 || !sample) begin
            $display("FAIL first gate %0t ps after enable", gate_rise - enable_rise);
            timing_errors++;
        end else
            $display("  first gate %0.0f ps after enable", gate_rise - enable_rise);
    endtask

    initial begin
        integer gate_high, sample_high, edges_seen;

        // Start enable unknown so that its first low level is a real edge
        #1000 enable = 0;
        checking = 1;

        $display("decoder test: exhaustive position patterns");
        check_all_patterns;
        build_schedule;
        phase[0] = 1003;
        phase[1] = 2007;

        $display("decoder test: %0d windows", WINDOWS);
        #12345;
        check_wake(0);

        // Measure the shape of the first window
        gate_high = 1;
        sample_high = 1;
        for (int c = 1; c < 20; c++) begin
            @(posedge clk);
            #1;
            gate_high += count_en;
            sample_high += sample;
            if (c == 18 && !(sample && !count_en)) timing_errors++;
        end
        if (gate_high != 18 || sample_high != 2) begin
            $display("FAIL window shape: gate %0d cycles, sample %0d cycles", gate_high, sample_high);
            timing_errors++;
        end else
            $display("  gate high 18 cycles, sample high 2 cycles");

        // Pulse enable low for one cycle in mid-window
        wait (current == 60);
        $display("decoder test: enable pulse in window %0d", current);
        @(posedge count_en);
        #87000;
        enable = 0;
        #1;
        tspc_q = 0;
        #10000;
        if (count_en || sample || valid || code !== 12'sd0) begin
            $display("FAIL outputs not reset during enable low");
            failures++;
        end
        enable = 1;
        wait (current >= WINDOWS);
        #300000;

        $display("checked %0d windows, %0d counter errors injected, %0d without clear ring A (P), %0d without clear ring B (N)",
                 checked, injected, no_clear_a, no_clear_b);
        $display("failures = %0d", failures + timing_errors);
        $display("unknown_outputs = %0d", unknowns);
        $finish;
    end

endmodule
