// Reset test of prism_sar: no output may be unknown once reset is asserted.
`timescale 1ns / 1ps
module prism_sar_reset_tb;

    localparam real PERIOD = 1000.0 / 24.0;  // ns
    localparam int  FRAME  = 24;             // half cycles
    localparam int  WIDTH  = 42;             // output bits

    // Inputs start unknown, as at power-up.
    logic       clk, rst_n, cmp, scan;
    logic [3:0] chsel;
    logic       samp, ch, rst_top, cmp_en, valid, samp_all;
    logic [8:0] up, dn;
    logic [9:0] code;
    logic [3:0] addr, ch_id;

    prism_sar dut (.*);

    wire [WIDTH - 1:0] outputs = {samp, ch, rst_top, cmp_en, up, dn, code, valid, addr, samp_all, ch_id};
    logic [WIDTH - 1:0] unknown = '0;

    function automatic string bit_name(input int index);
        if (index == 41) return "samp";
        if (index == 40) return "ch";
        if (index == 39) return "rst_top";
        if (index == 38) return "cmp_en";
        if (index >= 29) return $sformatf("up[%0d]", index - 29);
        if (index >= 20) return $sformatf("dn[%0d]", index - 20);
        if (index >= 10) return $sformatf("code[%0d]", index - 10);
        if (index == 9)  return "valid";
        if (index >= 5)  return $sformatf("addr[%0d]", index - 5);
        if (index == 4)  return "samp_all";
        return $sformatf("ch_id[%0d]", index);
    endfunction

    task automatic check(input string when);
        for (int i = 0; i < WIDTH; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
                if (!unknown[i]) $display("UNKNOWN %s is %b %s", bit_name(i), outputs[i], when);
                unknown[i] = 1'b1;
            end
    endtask

    // A pseudo-random comparator, so that the decisions and the code take both levels.
    logic [15:0] lfsr = 16'hace1;
    always @(posedge clk)
        if (rst_n === 1'b1) begin
            lfsr <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
            cmp <= lfsr[0];
        end

    initial begin
        #(PERIOD);

        // RESET WITH CLOCK AND COMPARATOR UNKNOWN
        rst_n = 1'b0;
        #(PERIOD / 4) check("in reset, clock unknown");
        #(PERIOD) check("in reset, clock unknown");

        // RESET HELD, CLOCK RUNNING
        clk = 1'b0;
        repeat (8) begin
            #(PERIOD / 4) check("in reset, clock low");
            #(PERIOD / 4) clk = 1'b1;
            #(PERIOD / 4) check("in reset, clock high");
            #(PERIOD / 4) clk = 1'b0;
        end

        // RELEASE MID-CYCLE, THEN TWO FRAMES AND A HALF
        // The comparator's latch always holds a level, and the mode pins are tied on the chip, so
        // all inputs are known from here on. Row scan makes ADDR and SAMP_ALL move.
        cmp = 1'b0;
        scan = 1'b1;
        chsel = 4'd9;
        #(PERIOD / 4) rst_n = 1'b1;
        repeat (FRAME * 5 / 2) begin
            #(PERIOD / 4) clk = ~clk;
            #(PERIOD / 4) check($sformatf("at %.1f ns, after release", $realtime));
        end

        $display("reset_x_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
