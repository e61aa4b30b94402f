// tisel_ctrl for d_cosim

`timescale 1ps/1ps

// The Icarus shim maps each port to 32 bits at most, first pin = MSB:
// in  = {clk, enable, tspc_q[7:0], taps[19:0]}
// out = {count_en, sample, valid, clear_a_p, clear_b_p, clear_a_n, clear_b_n, code[11:0]}
module tisel_ctrl_cosim (
    input  logic [29:0] in_bits,
    output logic [18:0] out_bits
);

    logic               count_en, sample, valid;
    logic signed [11:0] code;
    logic signed [13:0] steps_a_p, steps_b_p, steps_p, steps_a_n, steps_b_n, steps_n;
    logic               clear_a_p, clear_b_p, clear_a_n, clear_b_n;
    logic        [3:0]  p_open_p, p_close_p, p_open_n, p_close_n;

    // Give enable a real falling edge at time zero. The shim sets inputs
    // before the processes wait on them, so a low enable at start would
    // otherwise never reset the synchroniser.
    logic power_on = 1'b1;
    initial #1 power_on = 1'b0;

    tisel_ctrl ctrl (
        .clk(in_bits[29]),
        .enable(in_bits[28] | power_on),
        .tspc_q(in_bits[27:20]),
        .taps(in_bits[19:0]),
        .*
    );

    assign out_bits = {count_en, sample, valid, clear_a_p, clear_b_p, clear_a_n, clear_b_n, code};

    // Record the logic's inputs for the power of the routed netlist. Flush them on
    // every clock edge, because ngspice may stop the logic without closing the file.
    initial begin
        $dumpfile("ctrl_inputs.vcd");
        $dumpvars(0, ctrl.clk, ctrl.enable, ctrl.tspc_q, ctrl.taps);
    end

    always @(posedge in_bits[29])
        $dumpflush;

    // Log one line per window, and every clock edge with an unknown code or valid
    integer log_file;
    integer unknown_file;

    initial begin
        unknown_file = $fopen("ctrl_unknown.log", "w");
        $fwrite(unknown_file, "time_ps\n");
        $fflush(unknown_file);
        log_file = $fopen("ctrl.log", "w");
        $fwrite(log_file, "time_ps code p_open_p p_close_p steps_a_p clear_a_p steps_b_p clear_b_p steps_p");
        $fwrite(log_file, " p_open_n p_close_n steps_a_n clear_a_n steps_b_n clear_b_n steps_n\n");
        $fflush(log_file);
    end

    always @(posedge in_bits[29]) begin
        #1;
        if ((^{code, valid}) === 1'bx) begin
            $fwrite(unknown_file, "%0d\n", $time - 1);
            $fflush(unknown_file);
        end
    end

    always @(posedge valid) begin
        #1;
        $fwrite(log_file, "%0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d\n",
                $time - 1, code,
                p_open_p, p_close_p, steps_a_p, clear_a_p, steps_b_p, clear_b_p, steps_p,
                p_open_n, p_close_n, steps_a_n, clear_a_n, steps_b_n, clear_b_n, steps_n);
        $fflush(log_file);
    end

endmodule
