// Bench-side controller of the residual bench: clock, trim code and input DAC, run in d_cosim.
`timescale 1ps/1ps

// Port order is fixed: d_cosim maps the nodes by position, a vector's first node its MSB. The
// outputs reach the circuit through one d_cosim delay and dout comes back without it, so
// T_SAMP allows for that delay.
module bisect_ctl (
    input  wire        dout,
    output reg         clk,
    output reg  [5:0]  trim,    // t5 .. t0, offset binary, 32 = mid
    output reg         half,
    output reg  [15:0] n,       // input DAC code
    output reg         req,     // phase 1 results written: run the picker
    output reg         err,     // the run failed: see residual_results.txt
    output reg         fin      // all bisections done
);
    // Clock pulses are given only where a decision is wanted; between them clk stays low (latch
    // precharged, output latch holding) while the input settles. The preamp's step response has
    // a slow tail (3 % of a step left after 550 ps at tt), so an input is applied T_SET before
    // the edge that decides it.
    parameter integer T_HIGH        = 400;    // ps: clock high phase of 1.25 GHz
    parameter integer T_IN          = 250;    // ps after a preset edge: measured input applied
    parameter integer T_SET         = 1750;   // ps from an input change to the edge deciding it
    parameter integer T_PSET        = 800;    // ps from the preset input to the preset edge
    parameter integer T_CODE        = 3000;   // ps from a code change to the first edge at it
    parameter integer T_SAMP        = 1150;   // ps after an edge: its decision read
    parameter integer WARMUP        = 4;      // clock pulses at 1.25 GHz before the first code
    parameter integer BRACKET       = 16384;  // DAC counts a side: +/-102.4 mV at 6.25 uV
    parameter integer HALVINGS      = 13;     // 2*BRACKET/2^13 = 4 counts = 25 uV interval
    parameter integer PRESET_MARGIN = 3200;   // counts past the bracket end: 20 mV, beyond the
                                              // band where a slow latch keeps its bit
    parameter integer GUESS         = 512;    // counts, RES * 2^m: half-width of a guess, 3.2 mV
    parameter integer GUESS_FINE    = 128;    // counts, RES * 2^m: half-width of a guess from a
                                              // measured weight, 0.8 mV
    parameter integer STEP_GUESS    = 160;    // counts: a trim step guessed before any is
                                              // measured, 1.0 mV
    parameter integer P1_PRESET     = -1;     // stored bit before every phase-1 decision, or
                                              // -1: none, the output latch keeps the last bit
    parameter integer PICK_WAIT     = 2000;   // ps from req to reading the picked code
    parameter integer T_LATE        = 1500;   // ps: a dout still unknown at T_SAMP is read again
                                              // this much later (a late set pulse leaves the
                                              // output latch metastable at ss)

    localparam integer MID = 32768;           // n at vin = 0
    localparam integer T_CLK = 2 * T_HIGH;
    localparam integer RES   = 2 * BRACKET >>> HALVINGS;   // final bracket, counts

    integer fd, fdc, nread, pcode, phalf, k;
    integer trip32, trip31, tripk;            // trip points found, counts
    integer wk, w0;                           // weights found, counts
    integer last;                             // last decision read, or 2 when unknown
    integer npre, ndec;                       // preset and measured edges given
    integer nlate;                            // decisions read again T_LATE later

    // ---- failure: report, raise err and req, stop the sequence
    task fail(input [8*48:1] what);
        begin
            $display("bisect_ctl: error: %0s at %0t ps", what, $time);
            if (fd != 0) begin
                $fdisplay(fd, "error %0s at %0t ps", what, $time);
                $fflush(fd);
            end
            err = 1'b1;
            req <= #(T_HIGH) 1'b1;        // err is high when ngspice stops on req
            disable main;
        end
    endtask

    task at(input integer t);
        begin
            if (t < $time) fail("schedule runs backwards");
            #(t - $time);
        end
    endtask

    // a dout still unknown is given T_LATE more, once
    task read_late(input integer t_edge);
        begin
            if (dout !== 1'b0 && dout !== 1'b1) begin
                nlate = nlate + 1;
                $display("bisect_ctl: dout unknown %0d ps after the edge at %0t ps, read again %0d ps later",
                         T_SAMP, t_edge, T_LATE);
                #(T_LATE);
            end
        end
    endtask

    // a rising clock edge at t, falling T_HIGH later
    task edge_at(input integer t);
        begin
            at(t);
            clk = 1'b1;
            clk <= #(T_HIGH) 1'b0;
        end
    endtask

    task set_vin(input integer v);
        begin
            if (v + MID < 0 || v + MID > 65535) fail("input DAC out of range");
            n = v + MID;
        end
    endtask

    // ---- one decision at input v with the stored bit preset to p (none when p < 0); [lo, hi]
    // is the bracket; tpset is the settling time of the preset input, or of a new code when
    // there is no preset; pfail says what a failed preset means. Entry: nothing pending.
    task decide(input integer v, input integer p, input integer lo, input integer hi,
                input integer tpset, input [8*48:1] pfail, output reg d);
        integer tp, tm;
        begin
            if (p >= 0 && last != p) begin
                set_vin(p ? hi + PRESET_MARGIN : lo - PRESET_MARGIN);
                tp = $time + tpset;
                edge_at(tp);
                npre = npre + 1;
                at(tp + T_IN);
                set_vin(v);
                at(tp + T_SAMP);
                read_late(tp);
                if (dout !== 1'b0 && dout !== 1'b1) fail("unknown dout after a preset edge");
                if (dout !== p[0]) fail(pfail);
                tm = tp + T_IN + T_SET;
                if (tm < $time + T_IN) tm = $time + T_IN;   // after a late read
            end else begin
                set_vin(v);
                tm = $time + (last == 2 ? T_CODE : T_SET);
            end
            edge_at(tm);
            ndec = ndec + 1;
            at(tm + T_SAMP);
            read_late(tm);
            d = dout;
            if (d !== 1'b0 && d !== 1'b1) fail("unknown dout");
            last = d;
        end
    endtask

    // ---- one bisection of the trip point at code c, rounding cell h, preset p. After the
    // bracket ends, if hw > 0, two guesses: center - hw must decide 0 and center + hw 1; if
    // they do, the halving starts from that narrow bracket (fewer and smaller input steps),
    // else from the whole one. center is moved onto the RES grid and hw is RES * 2^m, so the
    // bracket always halves down to RES exactly.
    task bisect(input [8*8:1] name, input integer c, input integer h, input integer p,
                input integer center, input integer hw, output integer trip);
        integer lo, hi, mid, j, cg;
        reg d, d2;
        begin
            trim = c[5:0];
            half = h[0];
            last = 2;                     // the code moved: the first decision waits T_CODE
            lo = -BRACKET;
            hi = BRACKET;
            // a preset input lies beyond a bracket end: if it fails, so does that end
            decide(lo, p, lo, hi, T_CODE,
                   p ? "bracket high end decides 0 (preset)" : "bracket low end decides 1 (preset)", d);
            if (d !== 1'b0) fail("bracket low end decides 1");
            decide(hi, p, lo, hi, T_PSET,
                   p ? "bracket high end decides 0 (preset)" : "bracket low end decides 1 (preset)", d);
            if (d !== 1'b1) fail("bracket high end decides 0");
            cg = center - (((center % RES) + RES) % RES);
            if (hw > 0 && cg - hw > lo && cg + hw < hi) begin
                decide(cg - hw, p, lo, hi, T_PSET, "preset edge did not set the stored bit", d);
                decide(cg + hw, p, lo, hi, T_PSET, "preset edge did not set the stored bit", d2);
                if (d === 1'b0 && d2 === 1'b1) begin
                    lo = cg - hw;
                    hi = cg + hw;
                end
            end
            for (j = 0; j < HALVINGS && hi - lo > RES; j = j + 1) begin
                mid = (lo + hi) >>> 1;
                decide(mid, p, lo, hi, T_PSET, "preset edge did not set the stored bit", d);
                if (d) hi = mid;
                else   lo = mid;
            end
            if (hi - lo != RES) fail("bisection did not close");
            trip = (lo + hi) >>> 1;
            $fdisplay(fd, "bisect %0s code %0d half %0d preset %0d lo %0d hi %0d",
                      name, c, h, p, lo, hi);
            $fflush(fd);
        end
    endtask

    // Phase 1: eight bisections of the trip point (vin = -Vos) at codes 32, 31, 33, 34, 36, 40,
    // 48 and at 32 with the rounding cell set, the last six guessed from the step across the
    // carry. req then stops ngspice while the bench runs the picker, which writes "code half"
    // to residual_code.txt. Phase 2: two bisections at that code, with the stored bit preset
    // to 0 and to 1; then fin. A failure writes "error ..." to the results file and raises err.
    initial begin : main
        clk  = 1'b0;
        trim = 6'd32;
        half = 1'b0;
        n    = MID;
        req  = 1'b0;
        err  = 1'b0;
        fin  = 1'b0;
        npre = 0;
        ndec = 0;
        nlate = 0;
        fd   = $fopen("residual_results.txt", "w");
        if (fd == 0) fail("cannot write residual_results.txt");
        $fdisplay(fd, "start T_SET %0d T_PSET %0d T_SAMP %0d BRACKET %0d HALVINGS %0d",
                  T_SET, T_PSET, T_SAMP, BRACKET, HALVINGS);
        for (k = 0; k < WARMUP; k = k + 1) edge_at(T_CLK / 2 + k * T_CLK);
        at(T_CLK / 2 + WARMUP * T_CLK);

        // phase 1: offset at 32 and at 31 (bit 5's weight at the carry), bit weights, rounding
        // cell. Bit 0 is guessed from the step across the carry and each higher bit as twice
        // the one below; the rounding cell as half of bit 0.
        bisect("vos32",  32, 0, P1_PRESET, 0, 0, trip32);
        bisect("vos31",  31, 0, P1_PRESET, trip32 + STEP_GUESS, GUESS, trip31);
        wk = trip31 - trip32;
        for (k = 0; k < 5; k = k + 1) begin
            bisect(k == 0 ? "vos33" : k == 1 ? "vos34" : k == 2 ? "vos36" : k == 3 ? "vos40"
                   : "vos48", 32 + (1 << k), 0, P1_PRESET, trip32 - (k == 0 ? wk : 2 * wk),
                   GUESS_FINE, tripk);
            wk = trip32 - tripk;
            if (k == 0) w0 = wk;
        end
        bisect("vos32h", 32, 1, P1_PRESET, trip32 - w0 / 2, GUESS_FINE, tripk);
        $fdisplay(fd, "phase1 done at %0t ps", $time);
        $fflush(fd);

        // the picker runs while ngspice is stopped on req
        req = 1'b1;
        #(PICK_WAIT);
        fdc = $fopen("residual_code.txt", "r");
        if (fdc == 0) fail("no picked code (residual_code.txt)");
        nread = $fscanf(fdc, "%d %d", pcode, phalf);
        $fclose(fdc);
        if (nread != 2) fail("garbled picked code");
        if (pcode < 0 || pcode > 63 || phalf < 0 || phalf > 1) fail("picked code out of range");
        req = 1'b0;

        // phase 2: residual at the picked code, stored bit preset to 0, then to 1
        bisect("res_p0", pcode, phalf, 0, 0, GUESS, tripk);
        bisect("res_p1", pcode, phalf, 1, 0, GUESS, tripk);
        $fdisplay(fd, "done at %0t ps, %0d measured and %0d preset edges, %0d late reads", $time, ndec,
                  npre, nlate);
        $fflush(fd);
        fin = 1'b1;
    end

endmodule
