// Self-checking testbench of prism_sar around a charge-balance model of a 16-channel column.
`timescale 1ns / 1ps
module prism_sar_tb;

    // NOMINAL VALUES
    localparam real PERIOD   = 1000.0 / 24.0;  // ns
    localparam real CU       = 19.53e-15;
    localparam real CS       = 100.0 * CU;     // Cs with its node's junctions and diode
    localparam real CP       = 0.8e-12;        // rest of TOP, inside the 1.0 pF budget
    localparam real CDAC     = 512.0 * CU;     // dummy included
    localparam real VREFT    = 1.3;
    localparam real VREFM    = 0.9;
    localparam real VREFB    = 0.5;
    localparam real LSB      = 4.0e-3;         // at PIX
    localparam real SETTLE   = 0.01;           // ns, after the logic's zero-delay changes
    localparam real DECIDE   = 5.0;            // ns, comparator
    localparam int  PRESET   = 275;
    localparam int  FRAME    = 24;             // half cycles
    localparam int  CHANNELS = 16;
    localparam int  SPREAD   = 89;             // input table step from one channel to the next
    localparam int  SHOWN    = 200;            // failure lines printed

    logic       clk = 1'b0, rst_n = 1'bx, cmp = 1'b0, scan = 1'b0;
    logic [3:0] chsel = '0;
    logic       samp, ch, rst_top, cmp_en, valid, samp_all;
    logic [8:0] up, dn;
    logic [9:0] code;
    logic [3:0] addr, ch_id;

    prism_sar dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // ANALOG MODEL
    // TOP's charge q_top excludes Cs, whose charge follows v_cs. SAMP and CH reach channel k
    // as the column's sequencer decodes them from ADDR and SAMP_ALL.
    real  vpix [CHANNELS], v_cs [CHANNELS];
    real  v_top = VREFM, q_top = 0.0;
    event new_input;

    function automatic real plate_charge();
        real sum, half;
        sum = 0.0;
        for (int i = 1; i <= 8; i++) begin
            half = CU * (1 << (i - 1));
            sum += half * ((dn[i] === 1'b1) ? VREFB : VREFT);
            sum += half * ((up[i] === 1'b1) ? VREFT : VREFB);
        end
        sum += CU * ((up[0] === 1'b1) ? VREFT : (dn[0] === 1'b1) ? VREFB : VREFM);
        return sum;
    endfunction

    function automatic bit sampling_channel(input int k);
        return samp === 1'b1 && (samp_all === 1'b1 || addr === 4'(k));
    endfunction

    function automatic bit sharing_channel(input int k);
        return ch === 1'b1 && addr === 4'(k);
    endfunction

    task automatic settle();
        real plates;
        int  shared;
        plates = plate_charge();
        shared = -1;
        for (int k = 0; k < CHANNELS; k++) if (sharing_channel(k)) shared = k;
        if (rst_top === 1'b1)                               v_top = VREFM;
        else if (shared >= 0 && sampling_channel(shared))   v_top = vpix[shared];
        else if (shared >= 0)                               v_top = (q_top + CS * v_cs[shared] + plates) / (CDAC + CP + CS);
        else                                                v_top = (q_top + plates) / (CDAC + CP);
        for (int k = 0; k < CHANNELS; k++)
            if (sampling_channel(k))  v_cs[k] = vpix[k];
            else if (k == shared)     v_cs[k] = v_top;
        q_top = (CDAC + CP) * v_top - plates;
    endtask

    // Changes of the logic all land in one time step, so the model waits for them to settle.
    always begin
        @(samp or ch or rst_top or up or dn or addr or samp_all or new_input);
        #(SETTLE);
        settle();
    end

    always @(posedge clk)
        if (cmp_en === 1'b1) cmp <= #(DECIDE) (v_top > VREFM);

    // EXPECTED CODE FROM THE CHARGE BALANCE
    // Code c holds residues in (c - 512, c - 511]; an input on an edge may give either code.
    function automatic int clamp(input int value);
        return (value < 0) ? 0 : (value > 1023) ? 1023 : value;
    endfunction

    function automatic real residue(input real volts);
        return CS * (volts - VREFM) / (CU * (VREFT - VREFB) / 2.0) - PRESET;
    endfunction

    function automatic int lowest(input real volts);
        return clamp(int'($ceil(residue(volts) - 1.0e-6)) + 511);
    endfunction

    function automatic int highest(input real volts);
        return clamp(int'($ceil(residue(volts) + 1.0e-6)) + 511);
    endfunction

    // FAILURES
    int failures = 0, frame_now = 0, half_now = 0;

    task automatic fail(input string what);
        failures++;
        if (failures <= SHOWN) $display("FAIL frame %0d, half cycle %0d: %s", frame_now, half_now, what);
    endtask

    // REFERENCE OF THE FRAME SEQUENCE
    // The mode pins are read at 9.5 and decide the acquisition from 11.5 and the next frame.
    typedef struct packed {
        bit row;
        bit samples;  // its acquisition, ending at edge 1, samples
        bit all;      // that acquisition samples every channel
        int channel;
    } frame_t;

    frame_t now_frame, next_frame;
    real    held [CHANNELS];
    bit     scan_seen;
    int     chsel_seen, rows_started = 0;

    function automatic frame_t after_reset();
        frame_t first;
        first.row = 1'b0;
        first.samples = 1'b1;
        first.all = 1'b0;
        first.channel = 0;
        return first;
    endfunction

    function automatic frame_t following(input frame_t current, input bit pin_scan, input int pin_chsel);
        frame_t next;
        if (current.row && current.channel != 15) begin
            next.row = 1'b1;
            next.samples = 1'b0;
            next.all = 1'b0;
            next.channel = current.channel + 1;
        end else begin
            next.row = pin_scan;
            next.samples = 1'b1;
            next.all = pin_scan;
            next.channel = pin_scan ? 0 : pin_chsel;
        end
        return next;
    endfunction

    // CHECKS AT EVERY HALF CYCLE
    int         conversions = 0, pulses = 0, frames_run = 0, frames_total = 0;
    logic [9:0] last_code = '0;
    logic [3:0] last_ch_id = '0;
    bit         seen [0:1023];
    bit         running = 1'b0;

    always @(posedge valid) pulses++;

    // The comparator's clock is CLK AND CMP_EN, so CMP_EN must move only while CLK is low.
    always @(cmp_en)
        if (rst_n === 1'b1 && clk === 1'b1) fail("CMP_EN changed while CLK is high");

    // ADDR, SAMP_ALL and CH_ID move only at 11.5, which lies between the checks of halves 22 and 23.
    always @(addr or samp_all or ch_id)
        if (running && !(clk === 1'b0 && half_now == 22)) fail($sformatf("ADDR %0d, SAMP_ALL %b or CH_ID %0d changed away from 11.5", addr, samp_all, ch_id));

    always @(samp or ch) begin
        #(SETTLE);
        if (samp === 1'b1 && ch === 1'b1) fail("SAMP and CH are on together");
    end

    task automatic check_code(input real volts);
        int low, high;
        real ideal;
        low = lowest(volts);
        high = highest(volts);
        ideal = 12.0 + volts / LSB;
        if (^code === 1'bx) begin
            fail($sformatf("input %.6f V gives an unknown code", volts));
            return;
        end
        conversions++;
        seen[code] = 1'b1;
        if (code < low || code > high)
            fail($sformatf("input %.6f V gives code %0d, expected %0d", volts, code, low));
        if (low > 0 && high < 1023 && (code - ideal > 1.0 || ideal - code > 1.0))
            fail($sformatf("input %.6f V gives code %0d, more than 1 LSB from the ideal %.3f", volts, code, ideal));
    endtask

    // Row tracking from the outputs alone: a frame without sampling must continue a row that began
    // behind an acquisition of all 16 channels.
    int run_position = -1;
    int converted_channel = -1;

    task automatic follow_rows();
        if (samp === 1'b1 && samp_all === 1'b1) begin
            if (addr !== 4'd0) fail($sformatf("a row starts on channel %0d", addr));
            run_position = 0;
        end else if (samp === 1'b0) begin
            if (run_position < 0 || run_position >= 15)
                fail($sformatf("channel %0d is converted without a sample, outside a row", addr));
            else if (addr !== 4'(run_position + 1))
                fail($sformatf("channel %0d follows channel %0d in a row", addr, run_position));
            run_position = run_position + 1;
        end else
            run_position = -1;
    endtask

    // half: 2k just after edge k of the frame, 2k + 1 just after edge k.5
    task automatic check(input int half);
        logic       acquire, convert, reset, pulse, sampling, all;
        int         decided, channel;
        logic [8:0] moved;
        half_now = half;
        acquire = (half == 23 || half <= 1);
        convert = (half >= 2 && half <= 22);
        reset = (half == 23 || half == 0);
        pulse = (half == 23 || (half == 0 && frames_run > 0));
        decided = (half - 3) / 2;
        moved = ~(9'h1ff >> decided);
        sampling = (half == 23) ? next_frame.samples : (half <= 1) ? now_frame.samples : 1'b0;
        all = (half == 23) ? next_frame.all : now_frame.all;
        channel = (half == 23) ? next_frame.channel : now_frame.channel;

        if (samp === 1'b1 && ch === 1'b1) fail("SAMP and CH are on together");
        if (samp !== sampling) fail($sformatf("SAMP is %b, expected %b", samp, sampling));
        if (ch !== convert) fail($sformatf("CH is %b, expected %b", ch, convert));
        if (rst_top !== reset) fail($sformatf("RST_TOP is %b, expected %b", rst_top, reset));
        if (addr !== 4'(channel)) fail($sformatf("ADDR is %0d, expected %0d", addr, channel));
        if (samp_all !== all) fail($sformatf("SAMP_ALL is %b, expected %b", samp_all, all));

        // The preset stands in every frame, whether or not its acquisition samples.
        if (acquire) begin
            if (up !== 9'(PRESET)) fail($sformatf("UP is %0d during acquisition, expected the preset %0d", up, PRESET));
            if (dn !== '0) fail($sformatf("DN is %b during acquisition", dn));
        end else begin
            if ((up & dn) !== '0) fail($sformatf("UP %b and DN %b share a bit", up, dn));
            if ((up | dn) !== moved) fail($sformatf("UP | DN is %b after %0d decisions, expected %b", up | dn, decided, moved));
        end

        if (half % 2 == 0 && half >= 4 && cmp_en !== 1'b1) fail($sformatf("CMP_EN is %b at decision edge %0d", cmp_en, half / 2));
        if ((half == 0 || half == 2) && cmp_en !== 1'b0) fail($sformatf("CMP_EN is %b at edge %0d", cmp_en, half / 2));

        if (half == 1) follow_rows();
        if (half == 12) converted_channel = addr;

        if (valid !== pulse) fail($sformatf("VALID is %b, expected %b", valid, pulse));
        if (half == 23 && valid === 1'b1) begin
            check_code(held[now_frame.channel]);
            if (ch_id !== 4'(now_frame.channel)) fail($sformatf("CH_ID is %0d, expected %0d", ch_id, now_frame.channel));
            if (ch_id !== 4'(converted_channel)) fail($sformatf("CH_ID is %0d, but channel %0d was converted", ch_id, converted_channel));
            last_ch_id = ch_id;
        end else begin
            if (code !== last_code) fail($sformatf("CODE changed from %0d to %0d away from edge 11.5", last_code, code));
            if (ch_id !== last_ch_id) fail($sformatf("CH_ID changed from %0d to %0d away from edge 11.5", last_ch_id, ch_id));
        end
        last_code = code;
    endtask

    task automatic check_reset(input string when);
        if (samp !== 1'b1 || ch !== 1'b0 || rst_top !== 1'b1 || cmp_en !== 1'b0 || valid !== 1'b0)
            fail($sformatf("%s: SAMP %b CH %b RST_TOP %b CMP_EN %b VALID %b", when, samp, ch, rst_top, cmp_en, valid));
        if (up !== 9'(PRESET) || dn !== '0 || code !== '0)
            fail($sformatf("%s: UP %0d DN %0d CODE %0d", when, up, dn, code));
        if (addr !== '0 || samp_all !== 1'b0 || ch_id !== '0)
            fail($sformatf("%s: ADDR %0d SAMP_ALL %b CH_ID %0d", when, addr, samp_all, ch_id));
    endtask

    // INPUTS
    // The sweep's step is under one code, and its start keeps every point 0.0125 LSB or more off a code edge.
    real inputs [0:2047];
    int  count = 0, position = 0;

    task automatic add(input real volts);
        inputs[count] = volts;
        count++;
    endtask

    // Channel k gets the table entry SPREAD (k - c) past the one of the channel c to be converted next.
    task automatic set_inputs(input int step);
        position = (position + step) % count;
        for (int k = 0; k < CHANNELS; k++)
            vpix[k] = inputs[(position + SPREAD * ((k - next_frame.channel + CHANNELS) % CHANNELS)) % count];
        -> new_input;
    endtask

    // MODE PIN PROGRAMS
    typedef enum {SWEEP, ROWS, STEADY} schedule_t;

    bit scan_pulsed = 1'b0;
    bit scan_changed [CHANNELS], chsel_changed [CHANNELS];
    int single_frames = 0;

    // Sweep: single mode, CHSEL moved in every frame.
    // Rows: in row r, SCAN falls in frame r (r < 16) or after 9.5 of frame 15 (r = 16), and rises again in
    // the second single frame after the row; in rows 8 .. 15 a pulse on SCAN ends before 9.5 of frame
    // r - 8; CHSEL moves before 9.5 in three frames of four and after 9.5 in the third, so that every
    // frame reads a new value.
    task automatic drive_pins(input schedule_t schedule, input int frame, input int half);
        int r;
        r = rows_started - 1;
        case (schedule)
            SWEEP: if (half == 7) chsel = 4'((frame * 5 + 3) % CHANNELS);
            ROWS: begin
                if (half == 7 && frame % 4 != 0) chsel = 4'((frame * 7 + 11) % CHANNELS);
                if (half == 21 && frame % 4 == 3) chsel = 4'((frame * 7 + 4) % CHANNELS);
                if (now_frame.row) begin
                    if (r < 16 && now_frame.channel == r && half == 7) scan = 1'b0;
                    if (r == 16 && now_frame.channel == 15 && half == 21) scan = 1'b0;
                    if (r >= 8 && r < 16 && now_frame.channel == r - 8 && scan === 1'b1 && half == 3) begin
                        scan = 1'b0;
                        scan_pulsed = 1'b1;
                    end
                    if (scan_pulsed && half == 13) begin
                        scan = 1'b1;
                        scan_pulsed = 1'b0;
                    end
                end else if (half == 7 && single_frames >= 2 && rows_started < 18)
                    scan = 1'b1;
            end
            default: ;
        endcase
    endtask

    // FRAMES
    // Starts just before edge 0 of a frame and ends just after 11.5 of the last one.
    task automatic run_frames(input int frames, input schedule_t schedule, input int step);
        bit scan_before;
        int chsel_before;
        for (int f = 0; f < frames; f++) begin
            frame_now++;
            for (int half = 0; half < FRAME; half++) begin
                @(clk);
                if (half == 0 && clk !== 1'b1) fail("frame does not start on a rising edge");
                #(PERIOD / 4);
                if (half == 0) begin
                    running = 1'b1;
                    if (now_frame.row && now_frame.channel == 0) rows_started++;
                    if (now_frame.row) single_frames = 0;
                    else single_frames++;
                end
                if (half == 19) begin
                    scan_before = scan_seen;
                    chsel_before = chsel_seen;
                    scan_seen = scan;
                    chsel_seen = chsel;
                    if (now_frame.row && frames_run > 0) begin
                        if (scan_seen != scan_before) scan_changed[now_frame.channel] = 1'b1;
                        if (chsel_seen != chsel_before) chsel_changed[now_frame.channel] = 1'b1;
                    end
                    next_frame = following(now_frame, scan_seen, chsel_seen);
                end
                if (half == 2 && now_frame.samples)
                    for (int k = 0; k < CHANNELS; k++)
                        if (now_frame.all || k == now_frame.channel) held[k] = vpix[k];
                check(half);
                if (half == 21) set_inputs(step);
                drive_pins(schedule, f, half);
            end
            frames_run++;
            frames_total++;
            now_frame = next_frame;
        end
    endtask

    // RESET
    // Asserted at once; the release at phase (a fraction of a period after a rising edge) passes two
    // falling edges, and frame 0 starts at the rising edge after the second.
    task automatic reset_and_release(input real phase, input int halves_before, input bit pin_scan, input int pin_chsel);
        repeat (halves_before) @(clk);
        #(PERIOD / 8);
        running = 1'b0;
        rst_n = 1'b0;
        #(SETTLE) check_reset("at once after reset");
        scan = pin_scan;
        chsel = 4'(pin_chsel);
        repeat (6) begin
            @(clk);
            #(PERIOD / 4) check_reset("in reset");
        end
        @(posedge clk);
        #(phase * PERIOD) rst_n = 1'b1;
        check_reset("at the release");
        repeat ((phase < 0.5) ? 3 : 4) begin
            @(clk);
            #(PERIOD / 4) check_reset("in the synchroniser");
        end
        now_frame = after_reset();
        last_code = '0;
        last_ch_id = '0;
        run_position = -1;
        frames_run = 0;
    endtask

    initial begin
        int  missing;
        real special [0:30];
        real phases [0:13];
        special = '{-0.5, -0.2, -0.05, -0.0439, 0.0, 0.002, 0.05, 0.2, 0.6, 1.15, 1.7,
                    1.997, 1.9985, 1.9995, 2.0, 2.0005, 2.0015, 2.003,
                    2.3, 2.85, 3.4, 3.8, 3.95, 3.998, 4.0, 4.002, 4.0475, 4.049, 4.1, 4.5, 5.0};
        phases = '{0.03, 0.11, 0.2, 0.29, 0.38, 0.47, 0.499, 0.501, 0.55, 0.64, 0.73, 0.82, 0.91, 0.999};
        foreach (special[i]) add(special[i]);
        for (int k = 0; k < 1387; k++) add(-0.09995 + k * 3.1e-3);

        // The first frame converts channel 0, which samples through reset.
        next_frame = after_reset();
        position = count - 1;
        set_inputs(1);
        reset_and_release(0.3, 0, 1'b0, 3);

        // SINGLE MODE OVER THE WHOLE TABLE
        run_frames(count, SWEEP, 1);

        // ROWS WITH MODE CHANGES IN EVERY FRAME
        scan = 1'b1;
        run_frames(18 * 18 + 4, ROWS, 397);
        if (rows_started < 18) fail($sformatf("%0d rows started, expected 18", rows_started));
        foreach (scan_changed[k]) begin
            if (!scan_changed[k]) fail($sformatf("SCAN never changed in frame %0d of a row", k));
            if (!chsel_changed[k]) fail($sformatf("CHSEL never changed in frame %0d of a row", k));
        end

        // RELEASES ACROSS A PERIOD, IN BOTH MODES
        foreach (phases[i]) begin
            reset_and_release(phases[i], i % FRAME, i % 2 == 1, 15 - i);
            run_frames((i % 2 == 1) ? 18 : 2, STEADY, 397);
        end

        frame_now = -1;
        if (conversions != frames_total) fail($sformatf("%0d conversions completed, expected %0d", conversions, frames_total));
        if (pulses != frames_total) fail($sformatf("VALID pulsed %0d times, expected %0d", pulses, frames_total));
        missing = 0;
        foreach (seen[c]) if (!seen[c]) missing++;
        if (missing > 0) fail($sformatf("%0d of the 1024 codes never appeared", missing));
        if (failures > SHOWN) $display("%0d more failures not printed", failures - SHOWN);
        $display("%0d conversions checked in %0d rows and %0d resets, %0d distinct codes", conversions, rows_started, $size(phases) + 1, 1024 - missing);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
