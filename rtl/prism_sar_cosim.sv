// Input and output vectors around prism_sar for the ngspice d_cosim bridge.
`timescale 1ns / 1ps
module prism_sar_cosim (
    input  logic [7:0]  din,   // chsel[3:0], scan, cmp, rst_n, clk
    output logic [31:0] dout,  // code[9:0], dn[8:0], up[8:0], cmp_en, rst_top, ch, samp
    output logic [9:0]  dout2  // valid, ch_id[3:0], samp_all, addr[3:0]
);
    // No port is wider than 32 bits: ngspice's Icarus bridge hangs on a wider one.
    // The bridge passes an unknown level during each input edge, and Verilog takes both
    // 1->x and x->0 as falling edges, so only settled levels reach the logic.
    // Outputs leave at once; the benches delay them in XSPICE, which can step back in
    // time with the analog solver where Icarus cannot.
    logic [7:0] pins;

    initial pins = '0;
    always @(din)
        for (int i = 0; i < 8; i++)
            if (din[i] !== 1'bx && din[i] !== 1'bz) pins[i] = din[i];

    prism_sar sar (
        .clk(pins[0]), .rst_n(pins[1]), .cmp(pins[2]), .scan(pins[3]), .chsel(pins[7:4]),
        .samp(dout[0]), .ch(dout[1]), .rst_top(dout[2]), .cmp_en(dout[3]),
        .up(dout[12:4]), .dn(dout[21:13]), .code(dout[31:22]),
        .addr(dout2[3:0]), .samp_all(dout2[4]), .ch_id(dout2[8:5]), .valid(dout2[9])
    );
endmodule
