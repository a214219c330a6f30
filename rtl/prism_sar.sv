// Synchronous SAR control of the prism-vth column, one conversion a frame, on both clock edges.
`timescale 1ns / 1ps
module prism_sar #(
    parameter logic [8:0] PRESET = 9'd275  // DAC units held at VREFT during acquisition
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,      // high when TOP is above VREFM
    input  logic       scan,     // 0 single channel, 1 row scan
    input  logic [3:0] chsel,    // channel of single mode
    output logic       samp,
    output logic       ch,
    output logic       rst_top,
    output logic       cmp_en,
    output logic [8:0] up,
    output logic [8:0] dn,
    output logic [9:0] code,
    output logic       valid,
    output logic [3:0] addr,     // channel shared and converted in this frame
    output logic       samp_all, // the acquisition from 11.5 samples every channel
    output logic [3:0] ch_id     // channel of code
);

    // RESET SYNCHRONISER
    // Assertion is immediate. Release reaches the registers just after a falling edge, so the
    // rising-edge register has half a cycle and the falling-edge ones a whole cycle of recovery.
    // The first stage takes rst_n itself rather than a constant, which would need a tie cell.
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= '0;
        else        reset_sync <= {reset_sync[0], rst_n};

    assign reset_n = reset_sync[1];

    // MODE PINS
    // The pins are static, and one register stage keeps a change near an edge from
    // splitting the decision below.
    logic       scan_pin;
    logic [3:0] chsel_pin;

    always_ff @(negedge clk or negedge reset_n)
        if (!reset_n) begin
            scan_pin  <= 1'b0;
            chsel_pin <= '0;
        end else begin
            scan_pin  <= scan;
            chsel_pin <= chsel;
        end

    // FALLING-EDGE SEQUENCER
    // slot holds k after the falling edge k.5 of the frame
    logic [3:0] slot;
    logic       acq_n;      // set at 11.5, cleared at 1.5
    logic       tail_n;     // keeps CH on from 10.5 to 11.5
    logic [8:0] up_dec, dn_dec;
    logic [9:1] bits;

    // NEXT FRAME, DECIDED AT 10.5
    logic       row;        // this frame belongs to a row
    logic       row_next;
    logic [3:0] addr_next;
    logic       all_next;
    logic       sampling;   // the acquisition from 11.5 samples, held from 10.5 to 10.5

    // RISING-EDGE SEQUENCER
    logic conv_p;           // set at edge 1, cleared at edge 11

    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n) begin
            slot      <= 4'd11;
            acq_n     <= 1'b1;
            tail_n    <= 1'b0;
            rst_top   <= 1'b1;
            cmp_en    <= 1'b0;
            up_dec    <= '0;
            dn_dec    <= '0;
            bits      <= '0;
            code      <= '0;
            valid     <= 1'b0;
            row       <= 1'b0;
            row_next  <= 1'b0;
            addr      <= '0;
            addr_next <= '0;
            samp_all  <= 1'b0;
            all_next  <= 1'b0;
            sampling  <= 1'b1;
            ch_id     <= '0;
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

            // MODE OF THE NEXT FRAME AT 10.5
            // A row runs to its 16th frame whatever the pins do. The next row starts only
            // behind an acquisition of all 16 channels.
            if (slot == 4'd9) begin
                tail_n <= 1'b1;
                if (row && addr != 4'd15) begin
                    row_next  <= 1'b1;
                    addr_next <= addr + 4'd1;
                    all_next  <= 1'b0;
                    sampling  <= 1'b0;
                end else begin
                    row_next  <= scan_pin;
                    addr_next <= scan_pin ? 4'd0 : chsel_pin;
                    all_next  <= scan_pin;
                    sampling  <= 1'b1;
                end
            end

            // LAST DECISION AT 11.5, THEN THE NEXT ACQUISITION
            if (slot == 4'd10) begin
                code     <= {bits, cmp};
                ch_id    <= addr;
                valid    <= 1'b1;
                tail_n   <= 1'b0;
                cmp_en   <= 1'b0;
                acq_n    <= 1'b1;
                rst_top  <= 1'b1;
                up_dec   <= up_dec & PRESET;  // preset bits clear at 0.5, behind ACQ, so UP holds through 11.5
                dn_dec   <= '0;
                row      <= row_next;
                addr     <= addr_next;
                samp_all <= all_next;
            end
        end
    end

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)              conv_p <= 1'b0;
        else if (slot == 4'd0)     conv_p <= 1'b1;  // edge 1
        else if (slot == 4'd10)    conv_p <= 1'b0;  // edge 11
    end

    // OUTPUTS
    // Each term changes on one edge only, so the gates below do not glitch. sampling
    // changes at 10.5, while ACQ is held low by both of its terms.
    logic acq;

    assign acq  = acq_n & ~conv_p;
    assign samp = acq & sampling;
    assign ch   = conv_p | tail_n;
    assign up   = up_dec | (PRESET & {9{acq}});
    assign dn   = dn_dec;

endmodule
