// tb_trim_sr.v -- self-checking Icarus bench for trim_sr (RTL or gate level).
//
// Uses the default widths/reset values of trim_sr (so it also drives a
// synthesized netlist, which has no parameters).  A cycle-accurate reference
// model of the chain and latches is kept here and compared with sdo and every
// latched output one time unit after every rising clock edge, plus explicit
// scenario checks (reset, outputs frozen while shifting, readback, sdo timing,
// ld/rb priority, asynchronous reset).
//
// Last line printed: "N passed, M failed".  Any failure ends in $fatal (vvp
// exits non-zero).
//
// +seed=<int> overrides the fixed default seed.  +verbose prints each failure
// (the first 20 are always printed).
`timescale 1ns/10ps
module tb_trim_sr;
    localparam SCA_W = 9, IDAC_W = 6, MUX_W = 3;
    localparam N = SCA_W + IDAC_W + MUX_W + 2;
    localparam [SCA_W-1:0] SCA_RST = 9'b1000_10000;
    localparam LNA_EN_RST = 1'b1;
    localparam [N-1:0] WORD_RST = {LNA_EN_RST, 1'b0, {MUX_W{1'b0}},
                                   {IDAC_W{1'b0}}, SCA_RST};
    localparam NRAND = 200;
    localparam T = 10;  // clock period, ns

    reg clk = 1'b0, rst_n = 1'b1, sdi = 1'b0, ld = 1'b0, rb = 1'b0;
    wire sdo;
    wire [SCA_W-1:0]  sca;
    wire [IDAC_W-1:0] idac;
    wire [MUX_W-1:0]  mux_sel;
    wire mux_en, lna_en;

    trim_sr dut (.clk(clk), .rst_n(rst_n), .sdi(sdi), .ld(ld), .rb(rb),
                 .sdo(sdo), .sca(sca), .idac(idac), .mux_sel(mux_sel),
                 .mux_en(mux_en), .lna_en(lna_en));

    wire [N-1:0] out_word = {lna_en, mux_en, mux_sel, idac, sca};

    integer npass = 0, nfail = 0;
    integer seed = 32'h7157_0010;
    reg [N-1:0] m_chain, m_latch;   // reference model
    reg [N-1:0] w, prev, rbw, w2;
    integer i, k, nscr;

    task check(input ok, input [8*64-1:0] what);
        begin
            if (ok === 1'b1) npass = npass + 1;
            else begin
                nfail = nfail + 1;
                if (nfail <= 20 || $test$plusargs("verbose"))
                    $display("FAIL t=%0t %0s: out=%b sdo=%b model latch=%b chain=%b",
                             $time, what, out_word, sdo, m_latch, m_chain);
            end
        end
    endtask

    // compare the DUT with the model
    task cmp_model(input [8*64-1:0] what);
        begin
            check(out_word === m_latch, what);
            check(sdo === m_chain[N-1], what);
        end
    endtask

    // One clock cycle. Called just after a falling edge (or at time 0, clk=0);
    // drives inputs, lets the rising edge happen, updates the model, checks,
    // and returns just after the next falling edge.
    task step(input s, input l, input r);
        begin
            sdi = s; ld = l; rb = r;
            @(posedge clk);
            if (!rst_n) ;                       // held in reset
            else if (l) m_latch = m_chain;      // chain holds on ld
            else if (r) m_chain = m_latch;
            else        m_chain = {m_chain[N-2:0], s};
            #1 cmp_model("cycle");
            @(negedge clk);
            #1 ;
            sdi = 1'b0; ld = 1'b0; rb = 1'b0;
        end
    endtask

    task do_reset;
        begin
            rst_n = 1'b0;
            #1 ;
            m_chain = {N{1'b0}}; m_latch = WORD_RST;
            check(out_word === WORD_RST, "reset: latches = safe state");
            check(sdo === 1'b0, "reset: chain cleared (sdo=0)");
            check(mux_en === 1'b0 && idac === 0, "reset: mux off, idac 0");
            @(negedge clk); #1 ;
            step(1'b1, 1'b0, 1'b0);   // clock ignored during reset
            step(1'b1, 1'b1, 1'b0);
            step(1'b1, 1'b0, 1'b1);
            check(out_word === WORD_RST && sdo === 1'b0, "reset: held while clocked");
            rst_n = 1'b1;
            #1 ;
        end
    endtask

    // shift a word in MSB first, checking outputs are frozen; returns the bits
    // that came out of sdo (sampled before each edge) in shout
    reg [N-1:0] shout;
    task shift_word(input [N-1:0] word);
        integer j;
        begin
            for (j = N-1; j >= 0; j = j - 1) begin
                shout[j] = sdo;
                step(word[j], 1'b0, 1'b0);
                check(out_word === prev, "outputs frozen while shifting");
            end
        end
    endtask

    always #(T/2) clk = ~clk;

    initial begin
        if ($value$plusargs("seed=%d", seed)) ;
        $display("trim_sr bench: N=%0d, seed=%0d, %0d random words", N, seed, NRAND);
        m_chain = {N{1'b0}}; m_latch = WORD_RST;
        #2 ;
        // ---- 1. power-on reset ------------------------------------------
        do_reset;
        prev = WORD_RST;
        @(negedge clk); #1 ;

        // ---- 2. random words: shift, ld, readback ------------------------
        for (i = 0; i < NRAND; i = i + 1) begin
            w = $random(seed);
            shift_word(w);
            // sdo timing: first bit shifted in appears on sdo after N edges
            check(sdo === w[N-1], "sdo = first bit after N shifts");
            check(out_word === prev, "outputs unchanged before ld");
            step(1'b0, 1'b1, 1'b0);                // ld
            check(out_word === w, "outputs = shifted word after ld");
            check(sdo === w[N-1], "chain held during ld");
            prev = w;
            // readback: rb edge, then N-1 shifts; odd iterations shift a
            // new word in at the same time (full duplex)
            // first scramble the chain (1..N random bits, no ld) so that a
            // readback which merely shifted the chain out would not pass
            nscr = 1 + ({$random(seed)} % N);
            for (k = 0; k < nscr; k = k + 1) begin
                step($random(seed), 1'b0, 1'b0);
                check(out_word === prev, "outputs frozen while scrambling");
            end
            w2 = (i % 2) ? $random(seed) : {N{1'b0}};
            step(1'b0, 1'b0, 1'b1);                // rb
            for (k = N-1; k >= 0; k = k - 1) begin
                rbw[k] = sdo;
                step(w2[k], 1'b0, 1'b0);
                check(out_word === prev, "outputs frozen during readback");
            end
            check(rbw === w, "readback = loaded word");
            if (i % 2) begin
                check(m_chain === w2, "model sanity");
                step(1'b0, 1'b1, 1'b0);            // load the duplex word
                check(out_word === w2, "duplex word loaded");
                prev = w2;
            end
        end

        // ---- 3. shift-through: sdo is sdi delayed by N clocks --------------
        w = $random(seed);
        shift_word(w);
        w2 = $random(seed);
        shift_word(w2);
        check(shout === w, "sdo = word shifted in N clocks earlier");

        // ---- 4. ld and rb together: ld wins, chain holds --------------------
        w = $random(seed);
        shift_word(w);
        step(1'b0, 1'b1, 1'b1);
        check(out_word === w && sdo === w[N-1], "ld priority over rb");
        prev = w;

        // ---- 5. rb does not touch the latches; rb twice reloads -----------
        shift_word(~w);
        step(1'b0, 1'b0, 1'b1);
        check(out_word === w, "rb leaves latches");
        step(1'b1, 1'b0, 1'b0);
        step(1'b0, 1'b0, 1'b1);
        check(sdo === w[N-1], "second rb reloads chain");

        // ---- 6. asynchronous reset mid-frame, between clock edges ----------
        w = {N{1'b1}};
        shift_word(w);
        step(1'b0, 1'b1, 1'b0);
        check(out_word === w, "all-ones loaded");
        prev = w;
        shift_word({N{1'b1}} ^ (1 << 3));
        @(posedge clk); #2 ;                 // mid high phase, no edge
        rst_n = 1'b0;
        #1 ;
        check(out_word === WORD_RST, "async reset clears latches without clock");
        check(sdo === 1'b0, "async reset clears chain without clock");
        check(mux_en === 1'b0, "async reset: mux off");
        m_chain = {N{1'b0}}; m_latch = WORD_RST;
        @(negedge clk); #1 ;
        rst_n = 1'b1;
        prev = WORD_RST;
        // after reset a readback returns the safe state
        step(1'b0, 1'b0, 1'b1);
        for (k = N-1; k >= 0; k = k - 1) begin
            rbw[k] = sdo;
            step(1'b0, 1'b0, 1'b0);
        end
        check(rbw === WORD_RST, "readback after reset = safe state");

        // ---- summary ------------------------------------------------------
        $display("%0d passed, %0d failed", npass, nfail);
        if (nfail != 0) $fatal(1, "trim_sr bench FAILED");
        $finish;
    end

    initial begin
        #(T * 100000);
        $display("%0d passed, %0d failed", npass, nfail + 1);
        $fatal(1, "timeout");
    end
endmodule
