// ==========================================================================
// tb_gcd.v - seeded random requests into the gate-level gcd
// ==========================================================================
// plusargs: +seed=N +cycles=N +reset_cycles=N +period_ps=N +vcd=FILE
// Cycle k spans [k*T, (k+1)*T): the clock rises at k*T, falls at k*T + T/2,
// and the inputs change at k*T + T/4.
`timescale 1ps/1ps
module tb_gcd;
    reg         clk = 1'b0;
    reg         reset = 1'b1;
    reg  [31:0] req_msg = 32'd0;
    reg         req_val = 1'b0;
    reg         resp_rdy = 1'b0;
    wire        req_rdy;
    wire        resp_val;
    wire [15:0] resp_msg;

    gcd dut (
        .clk(clk), .reset(reset),
        .req_msg(req_msg), .req_val(req_val), .req_rdy(req_rdy),
        .resp_msg(resp_msg), .resp_val(resp_val), .resp_rdy(resp_rdy)
    );

    // reference
    function [15:0] ref_gcd(input [15:0] a, input [15:0] b);
        reg [15:0] x, y, t;
        begin
            x = a; y = b;
            while (y != 16'd0) begin
                t = x % y; x = y; y = t;
            end
            ref_gcd = x;
        end
    endfunction

    integer seed, cycles, reset_cycles, period, k, gap;
    integer accepted, answered, wrong;
    reg     pending;
    reg     [15:0] expected;
    reg     [1023:0] vcd;
    reg     take_req, take_resp;

    initial begin
        if (!$value$plusargs("seed=%d", seed) || !$value$plusargs("cycles=%d", cycles)
            || !$value$plusargs("reset_cycles=%d", reset_cycles)
            || !$value$plusargs("period_ps=%d", period) || !$value$plusargs("vcd=%s", vcd)) begin
            $display("tb_gcd: error: needs +seed +cycles +reset_cycles +period_ps +vcd");
            $fatal(1);
        end
        if (cycles < 1 || reset_cycles < 1 || period < 4 || period % 4 != 0) begin
            $display("tb_gcd: error: cycles %0d, reset_cycles %0d, period_ps %0d", cycles,
                     reset_cycles, period);
            $fatal(1);
        end
        $dumpfile(vcd);
        $dumpvars(1, dut);
        accepted = 0; answered = 0; wrong = 0; pending = 1'b0; gap = 0;
        for (k = 0; k < cycles; k = k + 1) begin
            // edge at k*T
            take_req = req_val && req_rdy && !reset;
            take_resp = resp_val && resp_rdy && !reset;
            clk = 1'b1;
            #(period / 4);
            // handshakes seen at the edge
            if (take_resp) begin
                answered = answered + 1;
                if (!pending || resp_msg !== expected) begin
                    wrong = wrong + 1;
                    $display("tb_gcd: error: cycle %0d response %h, expected %h", k, resp_msg,
                             expected);
                end
                pending = 1'b0;
            end
            if (take_req) begin
                accepted = accepted + 1;
                expected = ref_gcd(req_msg[31:16], req_msg[15:0]);
                pending = 1'b1;
                req_val = 1'b0;
                gap = $unsigned($random(seed)) % 4;
            end
            // inputs
            reset = (k < reset_cycles);
            resp_rdy = ($unsigned($random(seed)) % 4) != 0;
            if (!reset && !req_val) begin
                if (gap == 0) begin
                    req_msg = $random(seed);
                    req_val = 1'b1;
                end else
                    gap = gap - 1;
            end
            #(period / 4);
            clk = 1'b0;
            #(period / 2);
        end
        $display("tb_gcd: cycles %0d requests %0d responses %0d wrong %0d", cycles, accepted,
                 answered, wrong);
        if (wrong != 0 || answered == 0) $fatal(1);
        $finish;
    end
endmodule
