// trim_sr.v -- twnotch trim/mux shift register with load latch and readback.
//
// Synthesizable Verilog-2005. One clock (clk, the serial shift clock), one
// asynchronous active-low reset (rst_n) that clears the shift chain AND the
// output latches to the safe state.
//
// Frame (N = SCA_W + IDAC_W + MUX_W + 2 bits, default 20), word bit order:
//
//   word[N-1]                          lna_en   (spare / LNA enable)
//   word[N-2]                          mux_en
//   word[N-3 -: MUX_W]                 mux_sel
//   word[SCA_W+IDAC_W-1 -: IDAC_W]     idac
//   word[SCA_W-1:0]                    sca
//
//   i.e. word = {lna_en, mux_en, mux_sel, idac, sca}  (default 1+1+3+6+9 = 20)
//   sca[4:0] = fine segment (5-bit array sca_fine), sca[8:5] = coarse segment (4-bit array sca), both on
//   the dummy tank (docs/sca.md: segmented 9-bit array, fine range ~1.2 coarse steps),
//   idac = 6-bit negative-Gm tail code (docs/sca.md, docs/idac.md: segmented trim, 0.25 uA tail step)
//
// Serial protocol (all on the rising edge of clk; drive sdi/ld/rb on the
// falling edge or with hold time after the rising edge):
//
//   shift : ld=0, rb=0.  chain <= {chain[N-2:0], sdi}.  Send the word MSB
//           first (word[N-1] first, word[0] last, N clocks).  The latched
//           outputs do NOT change while shifting.
//   load  : ld=1 for one rising edge.  latches <= chain; the chain holds
//           (it is not shifted on that edge).  ld has priority over rb.
//   read  : rb=1 (ld=0) for one rising edge.  chain <= latches (parallel
//           load).  Straight after that edge sdo = word[N-1] (lna_en); each
//           following shift edge presents the next lower bit, so the whole
//           latched word comes out MSB first over the rising edge of rb plus
//           N-1 shift edges.  Sample sdo before each rising edge (e.g. on
//           the falling edge).  Shifting a new word in while reading the old
//           one out is allowed (full-duplex); the latches only change on ld.
//
//   sdo = chain[N-1], taken straight from a flip-flop (no combinational path
//   from sdi), so several trim_sr can be daisy-chained sdo -> sdi.
//   Without rb, sdo is the bit that was shifted in N clocks earlier.
//
// Reset state (rst_n=0, asynchronous):
//   chain   = 0
//   sca     = SCA_RST  (default 9'b1000_10000: mid code of both segments,
//                       centre of the notch tuning range, so an untrimmed part sits mid-range)
//   idac    = 0        (negative-Gm tail current at minimum: notch Q low,
//                       cannot oscillate)
//   mux_sel = 0, mux_en = 0  (analog test mux off, pad isolated)
//   lna_en  = LNA_EN_RST (default 1'b1: LNA on after reset so the chip is
//                       usable without programming; set the parameter to 0
//                       for a fully-off reset)
`timescale 1ns/10ps
module trim_sr #(
    parameter SCA_W      = 9,
    parameter IDAC_W     = 6,
    parameter MUX_W      = 3,
    parameter [SCA_W-1:0] SCA_RST = 9'b1000_10000,
    parameter LNA_EN_RST = 1'b1
) (
    input  wire              clk,
    input  wire              rst_n,
    input  wire              sdi,
    input  wire              ld,
    input  wire              rb,
    output wire              sdo,
    output wire [SCA_W-1:0]  sca,
    output wire [IDAC_W-1:0] idac,
    output wire [MUX_W-1:0]  mux_sel,
    output wire              mux_en,
    output wire              lna_en
);
    localparam N = SCA_W + IDAC_W + MUX_W + 2;
    localparam [N-1:0] WORD_RST = {LNA_EN_RST[0], 1'b0, {MUX_W{1'b0}},
                                   {IDAC_W{1'b0}}, SCA_RST};

    reg [N-1:0] chain;
    reg [N-1:0] latch_q;

    // shift chain
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            chain <= {N{1'b0}};
        else if (ld)
            chain <= chain;
        else if (rb)
            chain <= latch_q;
        else
            chain <= {chain[N-2:0], sdi};
    end

    // output latches (edge-triggered, enabled by ld)
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            latch_q <= WORD_RST;
        else if (ld)
            latch_q <= chain;
    end

    assign sdo     = chain[N-1];
    assign lna_en  = latch_q[N-1];
    assign mux_en  = latch_q[N-2];
    assign mux_sel = latch_q[N-3 -: MUX_W];
    assign idac    = latch_q[SCA_W+IDAC_W-1 -: IDAC_W];
    assign sca     = latch_q[SCA_W-1:0];
endmodule
