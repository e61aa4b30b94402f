// tisel model tap sampling bench

`timescale 1ps/1ps

module tb_model_taps;

    localparam int SAMPLES = 300;
    localparam int SPACING = 2007;

    logic enable = 1'b0;
    logic sample = 1'b0;
    real  vinp = 0.25;
    real  vinn = 0.25;

    wire [7:0]  tspc_q;
    wire [19:0] taps;
    real        phase_p, phase_n;

    tisel_model model (.vinp, .vinn, .enable, .count_en(1'b0), .sample, .tspc_q, .taps, .phase_p, .phase_n);

    // Sample once a period and 7 ps later each time, so the samples walk through one period
    initial begin
        #1000 enable = 1'b1;
        #20000;
        for (int index = 0; index < SAMPLES; index++) begin
            sample = 1'b1;
            #200;
            $display("sample %0.6f %0.6f %b", phase_p, phase_n, taps);
            sample = 1'b0;
            #(SPACING - 200);
        end
        $finish;
    end

endmodule
