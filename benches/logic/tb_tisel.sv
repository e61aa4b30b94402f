// tisel logic testbench around the model

`timescale 1ps/1ps

module tb_tisel;

    logic        clk = 1'b0;
    logic        enable;
    real         vinp = 0.25;
    real         vinn = 0.25;
    wire  [7:0]  tspc_q;
    wire  [19:0] taps;
    real         phase_p, phase_n;

    wire               count_en, sample, valid;
    wire signed [11:0] code;
    wire signed [13:0] steps_a_p, steps_b_p, steps_p, steps_a_n, steps_b_n, steps_n;
    wire               clear_a_p, clear_b_p, clear_a_n, clear_b_n;
    wire        [3:0]  p_open_p, p_close_p, p_open_n, p_close_n;

    tisel_model model (.vinp, .vinn, .enable, .count_en, .sample, .tspc_q, .taps, .phase_p, .phase_n);

    tisel_ctrl ctrl (.*);

    always #5000 clk = !clk;

    // Run settings
    string label;
    string start;
    real   bound_p, bound_n;
    int    windows_wanted;
    int    drop_window = -1;

    int failures = 0;
    int unknowns = 0;
    int checked = 0;
    int restart_checked = 0;

    task automatic read_settings;
        real volts;

        if (!$value$plusargs("label=%s", label)) label = "run";
        if (!$value$plusargs("start=%s", start)) start = "clock";
        if (start != "clock" && start != "zero")
            $fatal(1, "tb_tisel: +start must be clock or zero, not %s", start);
        if (!$value$plusargs("vinp=%f", volts)) $fatal(1, "tb_tisel: no +vinp");
        vinp = volts;
        if (!$value$plusargs("vinn=%f", volts)) $fatal(1, "tb_tisel: no +vinn");
        vinn = volts;
        if (!$value$plusargs("bound_p=%f", bound_p)) $fatal(1, "tb_tisel: no +bound_p");
        if (!$value$plusargs("bound_n=%f", bound_n)) $fatal(1, "tb_tisel: no +bound_n");
        if (!$value$plusargs("windows=%d", windows_wanted)) $fatal(1, "tb_tisel: no +windows");
        void'($value$plusargs("drop=%d", drop_window));
    endtask

    // Read the true phase at this instant back from the model's updates over the next 5 ns.
    // The model moves phase_p and phase_n only at some of its own events, and places them on
    // the 1 ps grid, so a line is fitted through every update and read at the edge. The input
    // is held, so the phase is a straight line there.
    localparam real FIT_SPAN = 5000.0;

    task automatic true_phase(output real value_p, output real value_n);
        real now;

        now = $realtime;
        fork
            fit_back(0, now, value_p);
            fit_back(1, now, value_n);
        join
    endtask

    task automatic fit_back(input int v, input real now, output real value);
        real t, phase, count, sum_t, sum_p, sum_tt, sum_tp, slope;

        count = 0.0;
        sum_t = 0.0;
        sum_p = 0.0;
        sum_tt = 0.0;
        sum_tp = 0.0;
        while (count < 2.0 || $realtime - now < FIT_SPAN) begin
            if (v == 0) @(phase_p); else @(phase_n);
            t = $realtime - now;
            phase = v == 0 ? phase_p : phase_n;
            count += 1.0;
            sum_t += t;
            sum_p += phase;
            sum_tt += t * t;
            sum_tp += t * phase;
        end
        slope = (count * sum_tp - sum_t * sum_p) / (count * sum_tt - sum_t * sum_t);
        value = (sum_p - slope * sum_t) / count;
    endtask

    // Pair each open sample with its close sample
    int  opened = 0;
    bit  have_open = 0;
    bit  restarted = 0;
    bit  open_restart;
    int  open_index;
    real open_phase [2];

    int  closed_index [$];
    real closed_truth_p [$];
    real closed_truth_n [$];
    bit  closed_restart [$];

    always @(posedge sample) begin
        real sampled [2];

        true_phase(sampled[0], sampled[1]);
        if (count_en) begin
            have_open = 1;
            open_index = opened;
            open_restart = restarted;
            open_phase[0] = sampled[0];
            open_phase[1] = sampled[1];
            opened++;
        end else if (have_open) begin
            closed_index.push_back(open_index);
            closed_truth_p.push_back(sampled[0] - open_phase[0]);
            closed_truth_n.push_back(sampled[1] - open_phase[1]);
            closed_restart.push_back(open_restart);
            have_open = 0;
        end
    end

    // Forget unfinished windows when enable falls
    always @(negedge enable) begin
        have_open = 0;
        closed_index.delete();
        closed_truth_p.delete();
        closed_truth_n.delete();
        closed_restart.delete();
    end

    // Check one difference against its bound
    task automatic judge(input int window, input string what, input int decoded, input real truth,
                         input real bound);
        real error;

        error = decoded - truth;
        if (error > bound || error < -bound) begin
            failures++;
            $display("FAIL %s window %0d %s: decoded %0d, true %.3f, error %.3f, bound %.3f",
                     label, window, what, decoded, truth, error, bound);
        end
    endtask

    // Compare each code with the true phase advance
    always @(posedge valid) begin
        int  window;
        real truth_p, truth_n;
        bit  after_restart;

        #1;
        if (closed_index.size() == 0) begin
            failures++;
            $display("FAIL %s valid at %0t ps without a closed window", label, $time);
        end else begin
            window = closed_index.pop_front();
            truth_p = closed_truth_p.pop_front();
            truth_n = closed_truth_n.pop_front();
            after_restart = closed_restart.pop_front();
            $display("window %0d p_open_p=%0d p_close_p=%0d steps_p=%0d truth_p=%.3f clear_a_p=%0d clear_b_p=%0d p_open_n=%0d p_close_n=%0d steps_n=%0d truth_n=%.3f clear_a_n=%0d clear_b_n=%0d code=%0d restart=%0d",
                     window, p_open_p, p_close_p, steps_p, truth_p, clear_a_p, clear_b_p,
                     p_open_n, p_close_n, steps_n, truth_n, clear_a_n, clear_b_n, code, after_restart);
            judge(window, "steps P", steps_p, truth_p, bound_p);
            judge(window, "steps N", steps_n, truth_n, bound_n);
            judge(window, "code", code, truth_p - truth_n, bound_p + bound_n);
            if (after_restart) begin
                if (restart_checked == 0)
                    $display("  first full window after the restart: window %0d", window);
                restart_checked++;
            end
            checked++;
        end
    end

    // Count unknown outputs on every clock edge once enable has risen
    bit watching = 0;

    always @(posedge enable) watching = 1;

    always @(clk)
        if (watching) begin
            #1;
            if ((^{code, valid, count_en, sample}) === 1'bx) begin
                if (unknowns < 5)
                    $display("FAIL %s unknown output at %0t ps: code %b valid %b count_en %b sample %b",
                             label, $time, code, valid, count_en, sample);
                unknowns++;
            end
        end

    // Drop enable for one cycle in the middle of a window
    task automatic drop_enable;
        wait (opened == drop_window + 1);
        repeat (9) @(posedge clk);
        #2300;
        $display("  enable low for one cycle at %0t ps, in window %0d", $time, drop_window);
        enable = 1'b0;
        #10000;
        restarted = 1;
        enable = 1'b1;
    endtask

    task automatic finish_run;
        $display("windows = %0d", checked);
        $display("restart_windows = %0d", restart_checked);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknowns);
        $finish;
    endtask

    // Drive enable from time zero, then wait for the windows
    initial begin
        read_settings;
        enable = 1'b0;
        if (start == "zero")
            #1 enable = 1'b1;
        else begin
            repeat (7) @(posedge clk);
            #3300 enable = 1'b1;
        end
        $display("%s: enable high at %0t ps, vinp %.4f V, vinn %.4f V", label, $time, vinp, vinn);
        if (drop_window >= 0)
            fork
                drop_enable;
            join_none
        fork
            wait (checked >= windows_wanted);
            stop_late;
        join_any
        finish_run;
    end

    // Stop a run whose windows never come
    task automatic stop_late;
        #(200000 * (windows_wanted + 2) + 100000);
        failures++;
        $display("FAIL %s stopped after %0d of %0d windows", label, checked, windows_wanted);
    endtask

endmodule
