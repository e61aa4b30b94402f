// tisel model conversion bench

`timescale 1ps/1ps

module tb_convert;

    localparam real VCM = 0.25;
    localparam real INPUT_STEP = 500.0;

    logic clk = 1'b0;
    logic enable = 1'b0;
    real  vinp = VCM;
    real  vinn = VCM;
    real  vd = 0.0;

    wire        count_en, sample, valid;
    wire [7:0]  tspc_q;
    wire [19:0] taps;
    wire signed [11:0] code;
    real        phase_p, phase_n;

    tisel_model model (.vinp, .vinn, .enable, .count_en, .sample, .tspc_q, .taps, .phase_p, .phase_n);

    tisel_ctrl ctrl (
        .clk, .enable, .tspc_q, .taps, .count_en, .sample, .code, .valid,
        .steps_a_p(), .steps_b_p(), .clear_a_p(), .clear_b_p(), .steps_p(), .p_open_p(), .p_close_p(),
        .steps_a_n(), .steps_b_n(), .clear_a_n(), .clear_b_n(), .steps_n(), .p_open_n(), .p_close_n()
    );

    always #5000 clk = !clk;

    always @(vd) begin
        vinp = VCM + vd / 2.0;
        vinn = VCM - vd / 2.0;
    end

    // Windows before the first printed code
    localparam int SKIP = 2;

    int windows, first, fd, unknown;
    int level_count;
    int level_index = 0;
    real levels [$];
    real amplitude, frequency, start_phase;
    string mode, path;

    // Label each window with its level when it opens, and print its code once the logic has settled
    int opened = 0;
    int printed = 0;
    int labels [$];

    always @(posedge count_en)
        if (enable) begin
            opened++;
            labels.push_back(opened > SKIP ? level_index : -1);
        end

    always @(posedge valid) begin
        int label;

        #1;
        label = labels.size() > 0 ? labels.pop_front() : -1;
        if (label >= 0 && printed < windows * level_count) begin
            if ($isunknown(code)) unknown++;
            $fdisplay(fd, "%0d %0d", label, code);
            printed++;
        end
    end

    // Log the phase of both VCOs at each change, for the frequency at each level. The logger
    // starts only once its file is open, so a run without one never wakes on the phase.
    int phase_fd = 0;

    initial begin
        wait (phase_fd != 0);
        forever @(phase_p or phase_n)
            if (level_index >= 0 && opened >= SKIP)
                $fdisplay(phase_fd, "%0d %0.1f %0.9f %0.9f", level_index, $realtime, phase_p, phase_n);
    end

    // Hold a DC level for whole windows, changing it while the gate is closed
    task automatic run_levels;
        for (level_index = 0; level_index < level_count; level_index++) begin
            vd = levels[level_index];
            repeat (level_index == 0 ? windows + SKIP : windows) @(negedge count_en);
        end
        level_index = -1;
    endtask

    // Drive the sine, updating the input every INPUT_STEP. Its time runs from the opening of the
    // first printed window, moved on by first windows, so runs of consecutive stretches join up.
    localparam real WINDOW = 200000.0;
    localparam real ORIGIN = 445000.0;

    task automatic run_sine;
        real t;
        while (printed < windows) begin
            t = ($realtime - ORIGIN + first * WINDOW) * 1e-12;
            vd = amplitude * $sin(2.0 * 3.14159265358979323846 * frequency * t + start_phase);
            #(INPUT_STEP);
        end
    endtask

    always @(posedge count_en)
        if (opened == SKIP + 1 && $realtime != ORIGIN)
            $fatal(1, "tb_convert: the first printed window opened at %0.0f ps, not %0.0f ps", $realtime, ORIGIN);

    initial begin
        real number;
        int in_fd;
        string name;

        if (!$value$plusargs("windows=%d", windows)) windows = 16;
        if (!$value$plusargs("codes=%s", path)) path = "codes.txt";
        if (!$value$plusargs("first=%d", first)) first = 0;
        unknown = 0;
        level_count = 1;
        mode = "sine";

        // Read the levels, or the sine
        if ($value$plusargs("levels=%s", name)) begin
            in_fd = $fopen(name, "r");
            if (in_fd == 0) $fatal(1, "tb_convert: cannot open %s", name);
            while ($fscanf(in_fd, "%g", number) == 1)
                levels.push_back(number);
            if (!$feof(in_fd)) $fatal(1, "tb_convert: %s holds a line that is not a level", name);
            $fclose(in_fd);
            level_count = levels.size();
            if (level_count == 0) $fatal(1, "tb_convert: no level in %s", name);
            mode = "levels";
        end else begin
            if (!$value$plusargs("amplitude=%g", amplitude)) $fatal(1, "tb_convert: give +levels=PATH or +amplitude=V");
            if (!$value$plusargs("frequency=%g", frequency)) $fatal(1, "tb_convert: no +frequency=HZ");
            if (!$value$plusargs("phase=%g", start_phase)) start_phase = 0.0;
        end

        // Open the outputs
        if ($value$plusargs("phases=%s", name)) begin
            phase_fd = $fopen(name, "w");
            if (phase_fd == 0) $fatal(1, "tb_convert: cannot write %s", name);
        end
        fd = $fopen(path, "w");
        if (fd == 0) $fatal(1, "tb_convert: cannot write %s", path);
        $display("tb_convert: %s, %0d windows per level, %0d levels", mode, windows, level_count);

        // Wake the converter and convert
        if (mode == "levels") vd = levels[0];
        #20000 enable = 1'b1;
        if (mode == "levels")
            run_levels;
        else
            run_sine;
        wait (printed >= windows * level_count);
        $fclose(fd);
        if (phase_fd != 0) $fclose(phase_fd);
        $display("codes = %0d", printed);
        $display("unknown_codes = %0d", unknown);
        $finish;
    end

endmodule
