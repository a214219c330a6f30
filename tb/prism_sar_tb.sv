// Self-checking testbench of prism_sar around a charge-balance model of the DAC and comparator.
`timescale 1ns / 1ps
module prism_sar_tb;

    // NOMINAL VALUES
    localparam real PERIOD = 1000.0 / 24.0;  // ns
    localparam real CU     = 19.53e-15;
    localparam real CS     = 100.0 * CU;     // Cs with its node's junctions and diode
    localparam real CP     = 0.8e-12;        // rest of TOP, inside the 1.0 pF budget
    localparam real CDAC   = 512.0 * CU;     // dummy included
    localparam real VREFT  = 1.3;
    localparam real VREFM  = 0.9;
    localparam real VREFB  = 0.5;
    localparam real LSB    = 4.0e-3;         // at PIX
    localparam real SETTLE = 0.01;           // ns, after the logic's zero-delay changes
    localparam real DECIDE = 5.0;            // ns, comparator
    localparam int  PRESET = 275;
    localparam int  FRAME  = 24;             // half cycles
    localparam int  SHOWN  = 200;            // failure lines printed

    logic       clk = 1'b0, rst_n = 1'b0, cmp = 1'b0;
    logic       samp, ch, rst_top, cmp_en, valid;
    logic [8:0] up, dn;
    logic [9:0] code;

    prism_sar dut (.*);

    // ANALOG MODEL
    // TOP's charge q_top excludes Cs, whose charge follows v_cs.
    real  vpix = 0.0, v_top = VREFM, v_cs = 0.0, q_top = 0.0;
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

    task automatic settle();
        real plates;
        plates = plate_charge();
        if (rst_top === 1'b1)                    v_top = VREFM;
        else if (samp === 1'b1 && ch === 1'b1)   v_top = vpix;
        else if (ch === 1'b1)                    v_top = (q_top + CS * v_cs + plates) / (CDAC + CP + CS);
        else                                     v_top = (q_top + plates) / (CDAC + CP);
        if (samp === 1'b1)    v_cs = vpix;
        else if (ch === 1'b1) v_cs = v_top;
        q_top = (CDAC + CP) * v_top - plates;
    endtask

    // Changes of the logic all land in one time step, so the model waits for them to settle.
    always begin
        @(samp or ch or rst_top or up or dn or new_input);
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

    // CHECKS
    int failures = 0, conversions = 0, pulses = 0, frame_now = 0, half_now = 0;
    logic [9:0] last_code = '0;
    bit seen [0:1023];

    task automatic fail(input string what);
        failures++;
        if (failures <= SHOWN) $display("FAIL frame %0d, half cycle %0d: %s", frame_now, half_now, what);
    endtask

    always @(posedge valid) pulses++;

    // The comparator's clock is CLK AND CMP_EN, so CMP_EN must move only while CLK is low.
    always @(cmp_en)
        if (rst_n === 1'b1 && clk === 1'b1) fail("CMP_EN changed while CLK is high");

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

    // half: 2k just after edge k of the frame, 2k + 1 just after edge k.5
    task automatic check(input int frame, input int half, input real volts);
        logic       acquire, convert, reset, pulse;
        int         decided;
        logic [8:0] moved;
        frame_now = frame;
        half_now = half;
        acquire = (half == 23 || half <= 1);
        convert = (half >= 2 && half <= 22);
        reset = (half == 23 || half == 0);
        pulse = (half == 23 || (half == 0 && frame > 0));
        decided = (half - 3) / 2;
        moved = ~(9'h1ff >> decided);

        if (samp === 1'b1 && ch === 1'b1) fail("SAMP and CH are on together");
        if (samp !== acquire) fail($sformatf("SAMP is %b, expected %b", samp, acquire));
        if (ch !== convert) fail($sformatf("CH is %b, expected %b", ch, convert));
        if (rst_top !== reset) fail($sformatf("RST_TOP is %b, expected %b", rst_top, reset));

        if (acquire) begin
            if (up !== 9'(PRESET)) fail($sformatf("UP is %0d during acquisition, expected the preset %0d", up, PRESET));
            if (dn !== '0) fail($sformatf("DN is %b during acquisition", dn));
        end else begin
            if ((up & dn) !== '0) fail($sformatf("UP %b and DN %b share a bit", up, dn));
            if ((up | dn) !== moved) fail($sformatf("UP | DN is %b after %0d decisions, expected %b", up | dn, decided, moved));
        end

        if (half % 2 == 0 && half >= 4 && cmp_en !== 1'b1) fail($sformatf("CMP_EN is %b at decision edge %0d", cmp_en, half / 2));
        if ((half == 0 || half == 2) && cmp_en !== 1'b0) fail($sformatf("CMP_EN is %b at edge %0d", cmp_en, half / 2));

        if (valid !== pulse) fail($sformatf("VALID is %b, expected %b", valid, pulse));
        if (half == 23 && valid === 1'b1) check_code(volts);
        else if (code !== last_code) fail($sformatf("CODE changed from %0d to %0d away from edge 11.5", last_code, code));
        last_code = code;
    endtask

    // INPUTS
    // The sweep's step is under one code, and its start keeps every point 0.0125 LSB or more off a code edge.
    real inputs [0:2047];
    int  count = 0;

    task automatic add(input real volts);
        inputs[count] = volts;
        count++;
    endtask

    initial begin
        int missing;
        real special [0:30];
        special = '{-0.5, -0.2, -0.05, -0.0439, 0.0, 0.002, 0.05, 0.2, 0.6, 1.15, 1.7,
                    1.997, 1.9985, 1.9995, 2.0, 2.0005, 2.0015, 2.003,
                    2.3, 2.85, 3.4, 3.8, 3.95, 3.998, 4.0, 4.002, 4.0475, 4.049, 4.1, 4.5, 5.0};
        foreach (special[i]) add(special[i]);
        for (int k = 0; k < 1387; k++) add(-0.09995 + k * 3.1e-3);

        vpix = inputs[0];
        -> new_input;
        repeat (4) begin
            #(PERIOD / 2) clk = 1'b1;
            #(PERIOD / 2) clk = 1'b0;
        end
        #(PERIOD / 2);

        // The first rising edge is edge 0 of frame 0, so reset is released before 0.5.
        for (int n = 0; n < FRAME * count + 2; n++) begin
            clk = (n % 2 == 0);
            #(PERIOD / 4);
            if (n == 0) rst_n = 1'b1;
            check(n / FRAME, n % FRAME, inputs[(n / FRAME < count) ? n / FRAME : count - 1]);
            if (n % FRAME == 10 && n / FRAME + 1 < count) begin
                vpix = inputs[n / FRAME + 1];
                -> new_input;
            end
            #(PERIOD / 4);
        end

        frame_now = count;
        if (conversions != count) fail($sformatf("%0d conversions completed, expected %0d", conversions, count));
        if (pulses != count) fail($sformatf("VALID pulsed %0d times, expected %0d", pulses, count));
        missing = 0;
        foreach (seen[c]) if (!seen[c]) missing++;
        if (missing > 0) fail($sformatf("%0d of the 1024 codes never appeared", missing));
        if (failures > SHOWN) $display("%0d more failures not printed", failures - SHOWN);
        $display("%0d conversions checked, %0d distinct codes", conversions, 1024 - missing);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
