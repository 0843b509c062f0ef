// tb_dec: the decimator checked around the modulator model
`timescale 1ns / 1ps
module tb_dec;
    localparam real    VMAX = 1.25, VMIN = 0.55, TCLK = 100.0;
    localparam real    PHI = 0.6180339887498949;    // golden-ratio step: levels far from every simple fraction
    // the ROW of a window that gets its READY comes on this CLK rise after PD falls or later: two rises pass PD's
    // release through the synchroniser, then 12 cycles of integrator reset (doc/logic.md, rtl/col_logic.sv);
    // a ROW on rise 1 or 2 starts no window at all
    localparam integer WAKE_RISES = 14;
    localparam integer SYNC_RISES = 2;
    // A DC row's word lies within BOUND_LSB of the ideal 65536 x, x = (VIN - VMIN) / (VMAX - VMIN), clipped to
    // [0, 65535]; the model with its default parameters and no noise (doc/logic.md, "tb_dec", derives it):
    //   the window is two 256-sample boxcars, WORD = sum over m = 0..255 of B_m, B_m the ones among the 256
    //   decisions n = m..m+255; with the integrator state inside one step's width after the clear at n = 0,
    //   each B_m (m >= 1) is within 1 of 256 x and B_0 within 2 (its first decision precedes the clear): 257 LSB;
    //   the OTA's leak (1 - p < G / A1 = 1e-4) and the spread of its gain over the swing (8.3e-5) add at most
    //   0.047 to each B_m: 12 LSB
    localparam real    BOUND_LSB = 270.0;
    localparam integer MAX_CYCLES = 200000;     // the stimulus takes about 30000 cycles: past this it hangs

    logic        clk = 1'b0, pd = 1'b0, row = 1'b0;    // PD rises at 1 ns: an edge, as the logic's reset needs
    real         vin = 0.5 * (VMAX + VMIN), rip = 0.0;
    logic        b_typ, b_pos, use_pos = 1'b0;
    logic [15:0] word;
    logic        ready, rst_int, first, last;

    // two modulators on the same VIN and rst_int: the model with its default (typical) parameters, and the same
    // with a comparator offset of +1 mV, whose first decision after the window's clear (integrator at exactly 0)
    // is a 1, so that an over-range row gives an all-ones window; the decimator reads one of them
    modulator_model u_mod (.clk(clk), .pd(pd), .rst_int(rst_int), .vin(vin), .vdda_ripple(rip), .bit_out(b_typ));
    modulator_model #(.VCMP(1.0e-3))
        u_pos (.clk(clk), .pd(pd), .rst_int(rst_int), .vin(vin), .vdda_ripple(rip), .bit_out(b_pos));
    wire bit_in = use_pos ? b_pos : b_typ;

    // the decimator: col_logic fed by coef_gen, as the column runs them
    altcolsd_logic dut (.clk(clk), .pd(pd), .row(row), .bit_in(bit_in), .word(word), .ready(ready),
                        .rst_int(rst_int), .first(first), .last(last));

    // CLK rises at 10 ns + n TCLK, as the model's and the transistor benches' clocks do
    initial begin
        #10;
        forever begin clk = 1'b1; #(TCLK / 2); clk = 1'b0; #(TCLK / 2); end
    end

    integer failures = 0;
    integer cyc = 0;
    always @(posedge clk) begin
        cyc = cyc + 1;
        if (cyc > MAX_CYCLES) $fatal(1, "tb_dec: no end after %0d cycles", MAX_CYCLES);
    end

    task automatic fail(input string what);
        failures = failures + 1;
        $display("FAIL at %.0f ns: %s", $realtime, what);
    endtask

    // ---- the reference, from the ROW and PD that the bench drives and the BIT that it observes at CLK fall

    // the triangular window from its definition
    function automatic integer coef(input integer n);
        if (n <= 255)      coef = n + 1;
        else if (n <= 510) coef = 511 - n;
        else               coef = 0;
    endfunction

    function automatic real ideal_of(input real v);
        ideal_of = 65536.0 * (v - VMIN) / (VMAX - VMIN);
        if (ideal_of < 0.0)     ideal_of = 0.0;
        if (ideal_of > 65535.0) ideal_of = 65535.0;
    endfunction

    integer      since_pd = 0;      // the number of the present CLK rise after PD fell (0 while PD is high)
    logic        ref_act = 1'b0;    // a window is running
    integer      ref_n = 0;         // its sample index in the present cycle
    logic        ref_ok = 1'b0;     // its ROW came on rise WAKE_RISES or later
    logic        ref_clr_seen;      // rst_int was seen high inside the window after its first cycle
    integer      ref_acc = 0;       // sum of BIT x COEF so far
    real         ref_vin;           // the window's VIN, and whether it stayed put (a DC row)
    logic        ref_dc;
    logic [15:0] exp_word = 16'd0;  // WORD and READY as they must be from each CLK fall to the next
    logic        exp_ready = 1'b0;
    logic        exp_dc = 1'b0;     // the loaded word is a DC row's, with its ideal, and inside the span
    real         exp_ideal = 0.0;
    logic        exp_span = 1'b0;

    always @(posedge pd) begin
        since_pd  = 0;
        ref_act   = 1'b0;
        exp_word  = 16'd0;
        exp_ready = 1'b0;
        exp_dc    = 1'b0;
    end

    always @(posedge clk) if (!pd) begin
        if (ref_act && ref_n == 0 && (u_mod.u != 0.0 || u_pos.u != 0.0))
            fail($sformatf("integrator not cleared in the first cycle of a window (u %g V, %g V)", u_mod.u, u_pos.u));
        since_pd = since_pd + 1;
        if (row && since_pd > SYNC_RISES) begin
            ref_act      = 1'b1;
            ref_n        = 0;
            ref_ok       = (since_pd >= WAKE_RISES);
            ref_clr_seen = 1'b0;
            ref_vin      = vin;
            ref_dc       = 1'b1;
        end else if (ref_act) begin
            if (ref_n == 511) ref_act = 1'b0;
            else              ref_n = ref_n + 1;
        end
    end

    always @(negedge clk) if (!pd) begin
        exp_ready = 1'b0;
        if (ref_act) begin
            if (ref_n == 0) begin
                ref_acc = 0;
                if (rst_int !== 1'b1) fail("rst_int low in the first cycle of a window");
            end else if (ref_ok && rst_int !== 1'b0 && !ref_clr_seen) begin
                fail($sformatf("rst_int high at sample %0d of a running window", ref_n));
                ref_clr_seen = 1'b1;
            end
            if (vin != ref_vin) ref_dc = 1'b0;
            if (bit_in !== 1'b0 && bit_in !== 1'b1) fail($sformatf("BIT unknown at sample %0d", ref_n));
            else ref_acc = ref_acc + (bit_in ? coef(ref_n) : 0);
            if (ref_n == 511 && ref_ok) begin
                exp_word  = (ref_acc > 65535) ? 16'hFFFF : 16'(ref_acc);
                exp_ready = 1'b1;
                exp_dc    = ref_dc;
                exp_ideal = ideal_of(ref_vin);
                exp_span  = (ref_vin > VMIN && ref_vin < VMAX);
            end
        end
    end

    // ---- the comparison, 25 ns after every CLK edge (READY lasts from one CLK fall to the next, so a READY half
    // a cycle early or late differs at one of these points). A READY event (READY high in the bench or the
    // logic) that differs anywhere counts once; outside READY a wrong WORD counts once each time it goes wrong.
    logic   prev_bad = 1'b0, in_ev = 1'b0, ev_bad = 1'b0;
    real    worst_err = 0.0, worst_x = 0.0;

    task automatic look;
        logic bad, ev;
        real  err;
        bad = (ready !== exp_ready) || (word !== exp_word);
        ev  = (ready !== 1'b0) || exp_ready;
        if (ev) begin
            if (!in_ev) begin
                ev_bad = 1'b0;
                if (exp_ready && exp_dc) begin
                    err = $itor(word) - exp_ideal;
                    if (err < 0.0) err = -err;
                    if (err > BOUND_LSB)
                        fail($sformatf("DC word %0d is %.1f LSB from its ideal %.1f", word, err, exp_ideal));
                    if (exp_span && err > worst_err) begin
                        worst_err = err;
                        worst_x   = exp_ideal / 65536.0;
                    end
                end
            end
            if (bad && !ev_bad) begin
                fail($sformatf("READY %b WORD %0d, the reference READY %b WORD %0d", ready, word, exp_ready, exp_word));
                ev_bad = 1'b1;
            end
        end else if (bad && !prev_bad)
            fail($sformatf("WORD %0d between READY events, the reference %0d", word, exp_word));
        in_ev    = ev;
        prev_bad = bad;
    endtask

    always @(clk) begin
        #25;
        look;
    end

    // the logic's READY pulses, each with its word, counted apart from the reference
    integer      readies = 0;
    logic [15:0] rw [0:1023];
    always @(posedge ready) begin
        #1 rw[readies] = word;
        readies = readies + 1;
    end
    function automatic logic [15:0] w_back(input integer i);    // the word of the READY i before the last
        w_back = rw[readies - 1 - i];
    endfunction

    // ---- the stimulus

    function automatic real v_at(input real x);     // the column voltage at a fraction x of the span
        v_at = VMIN + x * (VMAX - VMIN);
    endfunction

    // a row at VIN v: ROW high across one CLK rise, with VIN set 1 ns after the CLK fall before it (the model reads
    // VIN at CLK fall), then len - 1 more rises; the next row's ROW comes len cycles after this one's (512: back to
    // back, as the column runs; fewer: this window is cut)
    task automatic run_row(input real v, input integer len);
        @(negedge clk);
        #1;
        row = 1'b1;
        vin = v;
        @(posedge clk);
        #1 row = 1'b0;
        repeat (len - 1) @(posedge clk);
    endtask

    task automatic idle(input integer n);
        repeat (n) @(posedge clk);
    endtask

    // PD pulse of 3 cycles; the next ROW is then sampled on rise k >= 2 after PD falls (k - 1 rises pass first)
    task automatic pd_pulse(input integer k);
        @(negedge clk);
        #1 pd = 1'b1;
        #1 if (word !== 16'd0 || ready !== 1'b0 || rst_int !== 1'b1) fail("PD did not clear WORD and READY at once");
        idle(3);
        @(negedge clk);
        #1 pd = 1'b0;
        idle(k - 1);
    endtask

    // a case: its name and the READY events it must give
    string  case_name;
    integer case_r0, case_exp;
    task automatic case_begin(input string name, input integer n_ready);
        case_name = name;
        case_r0   = readies;
        case_exp  = n_ready;
    endtask
    task automatic case_end;
        idle(2);        // the last READY of the case has been looked at
        if (readies - case_r0 != case_exp)
            fail($sformatf("%s: %0d READY events, %0d expected", case_name, readies - case_r0, case_exp));
        $display("case %s: %0d READY events", case_name, readies - case_r0);
    endtask

    // the word of the last READY within tol (LSB) of another READY's word
    task automatic expect_near(input logic [15:0] w, input integer tol, input string what);
        integer d;
        d = int'(w_back(0)) - int'(w);
        if (d > tol || d < -tol) fail($sformatf("%s: word %0d against %0d", what, w_back(0), w));
    endtask

    integer      k;
    logic [15:0] w_ref;
    initial begin
        // wake: PD for 3 cycles, then the first ROW on rise 20 after PD falls
        #1 pd = 1'b1;
        idle(3);
        @(negedge clk);
        #1 pd = 1'b0;
        idle(19);

        // 25 levels across the span at the fractions k PHI mod 1 (irrational, far from simple fractions), back to
        // back, each word against the reference and against its ideal
        case_begin("levels", 25);
        for (k = 1; k <= 25; k++) run_row(v_at(k * PHI - $floor(k * PHI)), 512);
        case_end;

        // two equal words in a row each get their READY (R9): after the window's clear the same level repeats its
        // bits, and the first decisions of the second and third rows follow the same state
        case_begin("equal words", 3);
        repeat (3) run_row(v_at(0.4142136), 512);
        case_end;
        if (w_back(0) !== w_back(1)) fail($sformatf("equal words: %0d then %0d", w_back(1), w_back(0)));

        // over range through the typical model: VIN 100 mV above VMAX; the first decision after the clear sees the
        // integrator at exactly 0 and gives 0, so the word is 65536 - COEF(1) = 65534 at most: within the bound of
        // the clipped ideal 65535, not saturated
        case_begin("over range, typical comparator", 2);
        run_row(VMAX + 0.1, 512);
        run_row(VMAX + 0.1, 512);
        case_end;
        $display("over range through the typical model: word %0d", w_back(0));

        // all ones: the same over-range row through the +1 mV comparator; the window sums to 65536 and WORD
        // saturates at 65535, twice in a row, each with its READY
        case_begin("all ones", 3);
        use_pos = 1'b1;
        repeat (3) run_row(VMAX + 0.1, 512);
        case_end;
        if (w_back(1) !== 16'hFFFF || w_back(0) !== 16'hFFFF)
            fail($sformatf("all ones: words %0d and %0d, not 65535", w_back(1), w_back(0)));
        use_pos = 1'b0;

        // all zeros: VIN 100 mV below VMIN; from the second row on, every decision is 0
        case_begin("all zeros", 3);
        repeat (3) run_row(VMIN - 0.1, 512);
        case_end;
        if (w_back(1) !== 16'd0 || w_back(0) !== 16'd0)
            fail($sformatf("all zeros: words %0d and %0d, not 0", w_back(1), w_back(0)));

        // S3: a row at 0.618 of the span after an in-range row, then after a whole over-range row, after an
        // over-range row cut by the next ROW after 128 cycles (integrator clipped at the cut), and after an
        // under-range row; the integrator is cleared at each window's start, so the words differ by at most
        // COEF(0) = 1 (the first decision precedes the clear)
        case_begin("over range then normal", 7);
        run_row(v_at(0.3), 512);
        run_row(v_at(PHI), 512);
        idle(1);
        w_ref = w_back(0);
        run_row(VMAX + 0.1, 512);
        run_row(v_at(PHI), 512);
        idle(1);
        expect_near(w_ref, 1, "a row after a whole over-range row");
        run_row(VMAX + 0.1, 128);
        run_row(v_at(PHI), 512);
        idle(1);
        expect_near(w_ref, 1, "a row after an over-range row cut at 128 cycles");
        run_row(VMIN - 0.1, 512);
        run_row(v_at(PHI), 512);
        idle(1);
        expect_near(w_ref, 1, "a row after an under-range row");
        case_end;

        // a cut window: ROW inside a window restarts it; no READY for the cut one, the next one right; cut after
        // 200 cycles, at its last sample (ROW on the rise of n = 511) and after one cycle
        case_begin("cut windows", 3);
        run_row(v_at(0.27), 200);
        run_row(v_at(0.73), 512);
        run_row(v_at(0.19), 511);
        run_row(v_at(0.83), 512);
        run_row(v_at(0.5), 1);
        run_row(v_at(0.61), 512);
        case_end;

        // PD inside a window: WORD and READY cleared at once, no READY for that window; the first row after the
        // wake-up gets its READY
        case_begin("PD inside a window", 1);
        run_row(v_at(0.44), 300);
        pd_pulse(20);
        if (word !== 16'd0) fail("WORD not cleared by PD inside a window");
        run_row(v_at(0.71), 512);
        case_end;

        // PD after READY, one row after it (the frame rule): WORD cleared
        case_begin("PD after READY", 1);
        run_row(v_at(0.52), 512);
        idle(512);
        pd_pulse(20);
        if (word !== 16'd0) fail("WORD not cleared by PD after READY");
        case_end;

        // ROW during wake-up: on rises 3, 8 and 13 after PD falls the window runs but gets no READY and loads no
        // WORD; on rise 2 no window starts; on rise 14 (the logic's first valid one) and on rise 17 (the datasheet's
        // rule, 16 cycles after PD falls) the window gets its READY
        case_begin("ROW during wake-up", 2);
        pd_pulse(3);
        run_row(v_at(0.37), 520);
        pd_pulse(8);
        run_row(v_at(0.37), 520);
        pd_pulse(13);
        run_row(v_at(0.37), 520);
        if (word !== 16'd0) fail("a window begun during wake-up loaded WORD");
        pd_pulse(2);
        run_row(v_at(0.37), 520);
        pd_pulse(14);
        run_row(v_at(0.37), 520);
        pd_pulse(17);
        run_row(v_at(0.37), 512);
        case_end;

        // the last row, back to back after the others
        case_begin("last row", 1);
        run_row(v_at(0.9), 512);
        idle(1);
        case_end;

        $display("worst DC word error in the span: %.1f LSB at %.4f of the span (bound %.0f LSB)",
                 worst_err, worst_x, BOUND_LSB);
        $display("failures = %0d", failures);
        $finish;
    end
endmodule
