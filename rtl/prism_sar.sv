// Synchronous SAR control of one prism-vth conversion frame, on both clock edges.
`timescale 1ns / 1ps
module prism_sar #(
    parameter logic [8:0] PRESET = 9'd275  // DAC units held at VREFT during acquisition
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,      // high when TOP is above VREFM
    output logic       samp,
    output logic       ch,
    output logic       rst_top,
    output logic       cmp_en,
    output logic [8:0] up,
    output logic [8:0] dn,
    output logic [9:0] code,
    output logic       valid
);

    // FALLING-EDGE SEQUENCER
    // slot holds k after the falling edge k.5 of the frame
    logic [3:0] slot;
    logic       acq_n;   // set at 11.5, cleared at 1.5
    logic       tail_n;  // keeps CH on from 10.5 to 11.5
    logic [8:0] up_dec, dn_dec;
    logic [9:1] bits;

    // RISING-EDGE SEQUENCER
    logic conv_p;        // set at edge 1, cleared at edge 11

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            slot    <= 4'd11;
            acq_n   <= 1'b1;
            tail_n  <= 1'b0;
            rst_top <= 1'b1;
            cmp_en  <= 1'b0;
            up_dec  <= '0;
            dn_dec  <= '0;
            bits    <= '0;
            code    <= '0;
            valid   <= 1'b0;
        end else begin
            slot  <= (slot == 4'd11) ? 4'd0 : slot + 4'd1;
            valid <= 1'b0;

            case (slot)
                4'd11: begin rst_top <= 1'b0; up_dec <= '0; end  // now at 0.5
                4'd0:  begin acq_n <= 1'b0; cmp_en <= 1'b1; end  // now at 1.5
                default: ;
            endcase

            // DECISIONS AT 2.5 .. 10.5: bit 9 - (k - 2), its capacitor moves
            if (slot >= 4'd1 && slot <= 4'd9) begin
                bits[4'd10 - slot] <= cmp;
                if (cmp) dn_dec[4'd9 - slot] <= 1'b1;
                else     up_dec[4'd9 - slot] <= 1'b1;
            end
            if (slot == 4'd9) tail_n <= 1'b1;

            // LAST DECISION AT 11.5, THEN THE NEXT ACQUISITION
            if (slot == 4'd10) begin
                code    <= {bits, cmp};
                valid   <= 1'b1;
                tail_n  <= 1'b0;
                cmp_en  <= 1'b0;
                acq_n   <= 1'b1;
                rst_top <= 1'b1;
                up_dec  <= up_dec & PRESET;  // preset bits clear at 0.5, behind SAMP, so UP holds through 11.5
                dn_dec  <= '0;
            end
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)                conv_p <= 1'b0;
        else if (slot == 4'd0)     conv_p <= 1'b1;  // edge 1
        else if (slot == 4'd10)    conv_p <= 1'b0;  // edge 11
    end

    // OUTPUTS
    // Each term changes on one edge only, so the gates below do not glitch.
    assign samp = acq_n & ~conv_p;
    assign ch   = conv_p | tail_n;
    assign up   = up_dec | (PRESET & {9{samp}});
    assign dn   = dn_dec;

endmodule
