// tisel_ctrl gate-level replay

`timescale 1ps/1ps

module tisel_ctrl_replay;

    logic               clk, enable;
    logic        [7:0]  tspc_q;
    logic        [19:0] taps;
    wire                count_en, sample, valid;
    wire signed  [11:0] code;
    wire signed  [13:0] steps_a_p, steps_b_p, steps_p, steps_a_n, steps_b_n, steps_n;
    wire                clear_a_p, clear_b_p, clear_a_n, clear_b_n;
    wire         [3:0]  p_open_p, p_close_p, p_open_n, p_close_n;

    tisel_ctrl dut (.*);

    string  stimulus_path;
    string  vcd_path;
    integer start_ps;
    integer end_ps;
    integer stimulus;
    integer fields;
    integer at_ps;
    integer changes = 0;
    logic   [29:0] bits;

    // Dump every cell pin over the measured interval, as OpenSTA reads pins.
    // Without a VCD the run only prints its codes, for comparison with the RTL.
    initial begin
        if (!$value$plusargs("stimulus=%s", stimulus_path) || !$value$plusargs("start_ps=%d", start_ps)
            || !$value$plusargs("end_ps=%d", end_ps)) begin
            $display("replay: stimulus, start_ps and end_ps are needed");
            $fatal(1);
        end
        #(start_ps);
        if ($value$plusargs("vcd=%s", vcd_path)) begin
            $dumpfile(vcd_path);
            $dumpvars(0, dut);
        end
        #(end_ps - start_ps);
        $dumpflush;
        $display("replay: %0d input changes applied, ran %0d to %0d ps", changes, start_ps, end_ps);
        $finish;
    end

    // Print each code as valid rises
    always @(posedge valid) begin
        #1;
        $display("replay: code %0d at %0d ps", code, $time - 1);
    end

    // Apply the recorded inputs at their own times
    initial begin
        stimulus = $fopen(stimulus_path, "r");
        if (stimulus == 0) begin
            $display("replay: cannot open %s", stimulus_path);
            $fatal(1);
        end
        while (!$feof(stimulus)) begin
            fields = $fscanf(stimulus, "%d %b\n", at_ps, bits);
            if (fields != 2) begin
                $display("replay: unreadable stimulus line after %0d changes", changes);
                $fatal(1);
            end
            if (at_ps > $time)
                #(at_ps - $time);
            {clk, enable, tspc_q, taps} = bits;
            changes = changes + 1;
        end
    end

endmodule
