// Input and output vectors around prism_sar for the ngspice d_cosim bridge, with the routed block's output delays.
`timescale 1ns / 1ps
module prism_sar_cosim (
    input  logic [7:0]  din,   // chsel[3:0], scan, cmp, rst_n, clk
    output logic [31:0] dout,  // code[9:0], dn[8:0], up[8:0], cmp_en, rst_top, ch, samp
    output logic [9:0]  dout2  // valid, ch_id[3:0], samp_all, addr[3:0]
);
    // No port is wider than 32 bits: ngspice's Icarus bridge hangs on a wider one.
    // The bridge passes an unknown level during each input edge, and Verilog takes both
    // 1->x and x->0 as falling edges, so only settled levels reach the logic.
    logic [7:0] pins;

    initial pins = '0;
    always @(din)
        for (int i = 0; i < 8; i++)
            if (din[i] !== 1'bx && din[i] !== 1'bz) pins[i] = din[i];

    logic [31:0] core;
    logic [9:0]  core2;

    prism_sar sar (
        .clk(pins[0]), .rst_n(pins[1]), .cmp(pins[2]), .scan(pins[3]), .chsel(pins[7:4]),
        .samp(core[0]), .ch(core[1]), .rst_top(core[2]), .cmp_en(core[3]),
        .up(core[12:4]), .dn(core[21:13]), .code(core[31:22]),
        .addr(core2[3:0]), .samp_all(core2[4]), .ch_id(core2[8:5]), .valid(core2[9])
    );

    // OUTPUT DELAYS
    // +tco_NAME=NS in the simulator's arguments (d_cosim's sim_args) delays output NAME by its
    // clock-to-output time; every edge of every bit of NAME moves by the same amount.
    localparam int OUTPUTS = 11;
    real tco [OUTPUTS];

    function automatic string name_of(input int index);
        case (index)
            0: return "samp";
            1: return "ch";
            2: return "rst_top";
            3: return "cmp_en";
            4: return "up";
            5: return "dn";
            6: return "code";
            7: return "addr";
            8: return "samp_all";
            9: return "ch_id";
            default: return "valid";
        endcase
    endfunction

    initial begin
        real value;
        for (int i = 0; i < OUTPUTS; i++)
            tco[i] = $value$plusargs({"tco_", name_of(i), "=%f"}, value) ? value : 0.0;
    end

    function automatic int output_of(input int position);  // position: dout bits, then dout2 bits
        if (position < 4)  return position;
        if (position < 13) return 4;
        if (position < 22) return 5;
        if (position < 32) return 6;
        if (position < 36) return 7;
        if (position < 37) return 8;
        if (position < 41) return 9;
        return 10;
    endfunction

    // A nonblocking assignment with an intra-assignment delay keeps every edge, however short the
    // pulse. Each bit is copied once before its first wait, so a change at time 0 is never missed.
    for (genvar i = 0; i < 32; i++) begin : first_port
        always begin
            dout[i] <= #(tco[output_of(i)]) core[i];
            @(core[i]);
        end
    end
    for (genvar i = 0; i < 10; i++) begin : second_port
        always begin
            dout2[i] <= #(tco[output_of(32 + i)]) core2[i];
            @(core2[i]);
        end
    end
endmodule
