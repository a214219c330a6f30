// Reset test of prism_sar: no output may be unknown once reset is asserted.
`timescale 1ns / 1ps
module prism_sar_reset_tb;

    localparam real PERIOD = 1000.0 / 24.0;  // ns
    localparam int  FRAME  = 24;             // half cycles
    localparam int  WIDTH  = 33;             // output bits

    // Inputs start unknown, as at power-up.
    logic       clk, rst_n, cmp;
    logic       samp, ch, rst_top, cmp_en, valid;
    logic [8:0] up, dn;
    logic [9:0] code;

    prism_sar dut (.*);

    wire [WIDTH - 1:0] outputs = {samp, ch, rst_top, cmp_en, up, dn, code, valid};
    logic [WIDTH - 1:0] unknown = '0;

    function automatic string bit_name(input int index);
        if (index == 32) return "samp";
        if (index == 31) return "ch";
        if (index == 30) return "rst_top";
        if (index == 29) return "cmp_en";
        if (index >= 20) return $sformatf("up[%0d]", index - 20);
        if (index >= 11) return $sformatf("dn[%0d]", index - 11);
        if (index >= 1)  return $sformatf("code[%0d]", index - 1);
        return "valid";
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
        // The comparator's latch always holds a level, so cmp is known from here on.
        cmp = 1'b0;
        #(PERIOD / 4) rst_n = 1'b1;
        repeat (FRAME * 5 / 2) begin
            #(PERIOD / 4) clk = ~clk;
            #(PERIOD / 4) check($sformatf("at %.1f ns, after release", $realtime));
        end

        $display("reset_x_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
