// tisel conversion control

`timescale 1ps/1ps

module tisel_ctrl_position (
    input  logic [9:0] taps,
    output logic [3:0] position
);

    // Pick the falling boundary nearest to a clean comb pattern
    always_comb begin
        logic [9:0] boundary;
        logic [9:0] ideal;
        logic [3:0] distance;
        logic [3:0] best_distance;

        for (int p = 0; p < 10; p++)
            boundary[p] = !taps[p] && taps[(p + 1) % 10];

        // Treat a pattern with no falling boundary (all low or all high) as
        // having one everywhere, so the distance rule still gives a position.
        if (boundary == 10'd0)
            boundary = 10'h3ff;

        position = 4'd0;
        best_distance = 4'd15;
        for (int p = 0; p < 10; p++) begin
            for (int k = 0; k < 10; k++)
                ideal[k] = ((k - p + 10) % 10) >= 1 && ((k - p + 10) % 10) <= 5;
            distance = 4'd0;
            for (int k = 0; k < 10; k++)
                distance = distance + 4'(taps[k] ^ ideal[k]);
            if (boundary[p] && distance < best_distance) begin
                position = 4'(p);
                best_distance = distance;
            end
        end
    end

endmodule

module tisel_ctrl_vco (
    input  logic        [3:0][8:0] count_now,
    input  logic        [3:0][8:0] count_last,
    input  logic        [3:0]      p_open,
    input  logic        [3:0]      p_close,
    output logic signed [13:0]     steps_a,
    output logic signed [13:0]     steps_b,
    output logic                   clear_a,
    output logic                   clear_b,
    output logic signed [13:0]     steps
);

    // Counter order: A0, A2, B0, B2 at comb positions 0, 2, 5, 7
    localparam logic [15:0] COMB = {4'd7, 4'd5, 4'd2, 4'd0};

    logic [3:0] safe;
    logic [3:0] settled;

    function automatic logic [3:0] offset(input logic [3:0] position, input logic [3:0] tap);
        return position >= tap ? position - tap : position + 4'd10 - tap;
    endfunction

    function automatic logic signed [13:0] counter_steps(input logic [8:0] now, input logic [8:0] last,
                                                         input logic [3:0] tap);
        logic [8:0] delta;

        // Subtract in nine bits first, so a wrapped counter gives a positive count
        delta = now - last;
        return 14'(delta) * 14'sd10 + 14'(offset(p_close, tap)) - 14'(offset(p_open, tap));
    endfunction

    // Distrust a counter whose tap falls at a latched position or in the two steps after it.
    // The latch reads its taps before the sample edge and the divider takes the gate after it,
    // together up to about 1.5 steps at slow, so such a fall can be missed at the open or
    // counted at the close. A counter is settled only if its tap is also clear of the position
    // after it at both samples, because the divider is still taking in the gate for about a
    // step after its clock edge. Where no counter of a VCO is settled, the close guard narrows
    // to the tap and the position before it, because a divider stops counting soon after the
    // gate falls.
    always_comb
        for (int r = 0; r < 4; r++) begin
            logic [3:0] tap;
            logic [3:0] tap_before;
            logic [3:0] tap_two_before;
            logic [3:0] tap_after;

            tap = COMB[4 * r +: 4];
            tap_before = tap == 4'd0 ? 4'd9 : tap - 4'd1;
            tap_two_before = tap_before == 4'd0 ? 4'd9 : tap_before - 4'd1;
            tap_after = tap == 4'd9 ? 4'd0 : tap + 4'd1;
            safe[r] = !(p_open == tap || p_open == tap_before || p_open == tap_two_before
                     || p_close == tap || p_close == tap_before);
            settled[r] = safe[r] && p_open != tap_after && p_close != tap_after
                         && p_close != tap_two_before;
        end

    // Choose within each ring, settled counters first
    logic [1:0] pick_a;
    logic [1:0] pick_b;

    assign pick_a = settled[0] ? 2'd0 : settled[1] ? 2'd1 : safe[0] ? 2'd0 : 2'd1;
    assign pick_b = settled[2] ? 2'd2 : settled[3] ? 2'd3 : safe[2] ? 2'd2 : 2'd3;
    assign steps_a = counter_steps(count_now[pick_a], count_last[pick_a], COMB[4 * pick_a +: 4]);
    assign steps_b = counter_steps(count_now[pick_b], count_last[pick_b], COMB[4 * pick_b +: 4]);
    assign clear_a = settled[0] || settled[1];
    assign clear_b = settled[2] || settled[3];

    // Take ring A, then ring B, on a settled counter, and fall back to a safe one
    assign steps = clear_a ? steps_a
                 : clear_b ? steps_b
                 : safe[0] || safe[1] ? steps_a : steps_b;

endmodule

module tisel_ctrl (
    input  logic               clk,
    input  logic               enable,
    input  logic        [7:0]  tspc_q,
    input  logic        [19:0] taps,
    output logic               count_en,
    output logic               sample,
    output logic signed [11:0] code,
    output logic               valid,
    output logic signed [13:0] steps_a_p,
    output logic signed [13:0] steps_b_p,
    output logic               clear_a_p,
    output logic               clear_b_p,
    output logic signed [13:0] steps_p,
    output logic        [3:0]  p_open_p,
    output logic        [3:0]  p_close_p,
    output logic signed [13:0] steps_a_n,
    output logic signed [13:0] steps_b_n,
    output logic               clear_a_n,
    output logic               clear_b_n,
    output logic signed [13:0] steps_n,
    output logic        [3:0]  p_open_n,
    output logic        [3:0]  p_close_n
);

    localparam logic [4:0] LAST_CYCLE = 5'd19;
    localparam logic [4:0] CLOSE_CYCLE = 5'd18;

    logic [1:0] sync;
    logic       rst_n;
    logic [4:0] cycle;
    logic [4:0] cycle_next;
    logic       primed;

    // Synchronise enable, asserting reset at once
    always_ff @(posedge clk or negedge enable)
        if (!enable)
            sync <= 2'b00;
        else
            sync <= {sync[0], 1'b1};

    assign rst_n = sync[1];

    // Step the window. Reset parks the counter on the last cycle, so the
    // first edge after reset opens window 0.
    assign cycle_next = cycle == LAST_CYCLE ? 5'd0 : cycle + 5'd1;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            cycle <= LAST_CYCLE;
            count_en <= 1'b0;
            sample <= 1'b0;
            primed <= 1'b0;
            valid <= 1'b0;
        end else begin
            cycle <= cycle_next;
            count_en <= cycle_next < CLOSE_CYCLE;
            sample <= cycle_next == 5'd0 || cycle_next == CLOSE_CYCLE;
            if (cycle == CLOSE_CYCLE)
                primed <= 1'b1;
            valid <= primed && cycle == LAST_CYCLE;
        end

    // Gate the clocks of the registers that load once per window. Each enable is
    // held low in reset, because the cycle counter parks on the last cycle then.
    logic open_clk;
    logic close_clk;
    logic code_clk;

    tisel_ctrl_clock_gate open_gate (.clk, .enable(rst_n && cycle == 5'd0), .gated_clk(open_clk));
    tisel_ctrl_clock_gate close_gate (.clk, .enable(rst_n && cycle == CLOSE_CYCLE), .gated_clk(close_clk));
    tisel_ctrl_clock_gate code_gate (.clk, .enable(rst_n && cycle == LAST_CYCLE), .gated_clk(code_clk));

    // Extend each TSPC bit with a ripple counter. Each stage toggles on the
    // falling edge of the one before, so the counters run without the clock.
    logic [7:0][7:0] ripple;
    logic [7:0][8:0] count;

    for (genvar r = 0; r < 8; r++) begin : counter
        always_ff @(negedge tspc_q[r] or negedge rst_n)
            if (!rst_n)
                ripple[r][0] <= 1'b0;
            else
                ripple[r][0] <= !ripple[r][0];

        for (genvar b = 1; b < 8; b++) begin : stage
            always_ff @(negedge ripple[r][b - 1] or negedge rst_n)
                if (!rst_n)
                    ripple[r][b] <= 1'b0;
                else
                    ripple[r][b] <= !ripple[r][b];
        end

        assign count[r] = {ripple[r], tspc_q[r]};
    end

    // Decode the latched taps
    logic [3:0] position_p;
    logic [3:0] position_n;

    tisel_ctrl_position decode_p (.taps(taps[9:0]), .position(position_p));
    tisel_ctrl_position decode_n (.taps(taps[19:10]), .position(position_n));

    // Read the open positions one cycle after the gate opens
    always_ff @(posedge open_clk or negedge rst_n)
        if (!rst_n) begin
            p_open_p <= 4'd0;
            p_open_n <= 4'd0;
        end else begin
            p_open_p <= position_p;
            p_open_n <= position_n;
        end

    // Read the close positions and the frozen counters in cycle 19. The
    // previous reading moves along on the same edge, so the differences
    // stay valid until the next window's open position is read.
    logic [7:0][8:0] count_now;
    logic [7:0][8:0] count_last;

    always_ff @(posedge close_clk or negedge rst_n)
        if (!rst_n) begin
            p_close_p <= 4'd0;
            p_close_n <= 4'd0;
            count_now <= '0;
            count_last <= '0;
        end else begin
            p_close_p <= position_p;
            p_close_n <= position_n;
            count_now <= count;
            count_last <= count_now;
        end

    // Count steps of each VCO
    tisel_ctrl_vco vco_p (
        .count_now(count_now[3:0]), .count_last(count_last[3:0]),
        .p_open(p_open_p), .p_close(p_close_p),
        .steps_a(steps_a_p), .steps_b(steps_b_p),
        .clear_a(clear_a_p), .clear_b(clear_b_p), .steps(steps_p)
    );

    tisel_ctrl_vco vco_n (
        .count_now(count_now[7:4]), .count_last(count_last[7:4]),
        .p_open(p_open_n), .p_close(p_close_n),
        .steps_a(steps_a_n), .steps_b(steps_b_n),
        .clear_a(clear_a_n), .clear_b(clear_b_n), .steps(steps_n)
    );

    // Subtract and saturate
    logic signed [14:0] difference;

    assign difference = steps_p - steps_n;

    always_ff @(posedge code_clk or negedge rst_n)
        if (!rst_n)
            code <= 12'sd0;
        else if (difference > 15'sd2047)
            code <= 12'sd2047;
        else if (difference < -15'sd2048)
            code <= -12'sd2048;
        else
            code <= 12'(difference);

endmodule
