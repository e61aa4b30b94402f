// tisel clock gate

`timescale 1ps/1ps

// Behaves as the kit's sg13g2_lgcp_1, which the flow places in its stead
module tisel_ctrl_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated_clk
);

    logic enable_latched;

    always_latch
        if (!clk)
            enable_latched = enable;

    assign gated_clk = clk & enable_latched;

endmodule
